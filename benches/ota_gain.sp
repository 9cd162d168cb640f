* Rajir OTA: low-frequency gain at the injection gate's level

* Feed the supply, and vbn from 100 nA into one unit sized as rajir_bias's reference, the source with 100 Mohm beside it
vdd vdd 0 {vdd}
ibias vdd vbn 100n
rbias vdd vbn 100meg
xunit vbn vbn 0 0 sg13_lv_nmos w=1.28u l=1.4u ng=1 m=1

* Drive ota_en high through 1 kohm, hold at 0.40 V, in swept around it
ven en_drive 0 {vdd}
ren en_drive ota_en 1k
vhold hold 0 0.40
vin in 0 0.40

* Load out as the injection gate and its wiring would
xota vdd 0 hold in vbn ota_en out rajir_ota
cout out 0 20f
rout out 0 1g

* Find the injection gate's level: a 16u/1u NMOS, as rajir_bdi's MI, from 0.40 V carrying 150 nA
vsource source 0 0.40
iinject vdd gate 150n
xinject gate gate source 0 sg13_lv_nmos w=16u l=1u ng=1 m=1

.control
set num_threads=1

* Sweep in across hold in 20 uV steps
dc vin 0.36 0.44 20u
let gain = -deriv(v(out))

* Read the slope where out meets the injection gate's level
let v_in = -1
let gain_vv = -1
meas dc v_in when v(out)=v(gate) fall=1
meas dc gain_vv find gain when v(out)=v(gate) fall=1
if v_in lt 0
  echo "ota bench: out never met the injection gate's level"
  echo "gain_failures = 1"
  quit
end
let gate_v = v(gate)[0]
let offset_mv = (v_in - 0.40) * 1000
let gain_db = 20 * log10(gain_vv)
echo "gate_v = $&gate_v"
echo "offset_mv = $&offset_mv"
echo "gain_db = $&gain_db"
.endc
.end

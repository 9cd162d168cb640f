* Rajir injection leaf: net current into in at the replica trip

* The transient starts 25 mV below the gate level that the first pass finds
.param v_start = 0.3
.param ramp_rate = 0.2

* Feed the supply, and vbn from 100 nA into one unit sized as rajir_bias's reference, the source with 100 Mohm beside it
vdd vdd 0 {vdd}
ibias vdd vbn 100n
rbias vdd vbn 100meg
xunit vbn vbn 0 0 sg13_lv_nmos w=1.28u l=1.4u ng=1 m=1

* Hold in at 0.40 V and x at 0.70 V; the in source reads the net current
vin in 0 0.40
vx x 0 0.70

* Turn the digitiser on through 1 kohm and load acq with 10 fF
ven en_drive 0 {vdd}
ren en_drive acq_en 1k
cacq acq 0 10f

* Ramp the gate for 400 us at ramp_rate mV/us from 10 us, behind 100 kohm and 20 fF as the OTA's output
vramp ramp 0 dc 0.3 pwl(0 {v_start} 10u {v_start} 410u {v_start + ramp_rate * 0.4})
rramp ramp out 100k
cout out 0 20f

xbdi vdd 0 in out vbn acq_en x acq rajir_bdi

.control
set num_threads=1
save v(vdd) v(out) v(acq) i(vin)

* Sweep the gate slowly to find the static trip; a measure that fails keeps its -1
dc vramp 0.3 1.0 1m
let half = v(vdd)[0] / 2
set half = "$&half"
let net = i(vin) * 1e9
let out_static = -1
meas dc out_static when v(acq)=$half rise=1
meas dc static_na find net when v(acq)=$half rise=1
if out_static lt 0
  echo "bdi bench: acq never rose in the sweep"
  echo "trip_failures = 1"
  quit
end
echo "out_static_v = $&out_static"
set out_static = "$&out_static"

* Ramp through the trip at the search's rate, 0.2 mV/us for one code in two steps
let start = $out_static - 25m
set start = "$&start"
alterparam v_start = $start
reset
tran 100n 410u
let t_trip = -1
meas tran t_trip when v(acq)=$half rise=1
if t_trip lt 10u
  echo "bdi bench: acq never rose on the ramp"
  echo "trip_failures = 1"
  quit
end

* Read the gate and the net current into in at the trip
meas tran out_trip find v(out) at=$&t_trip
meas tran net_trip find i(vin) at=$&t_trip
let late_mv = (out_trip - $out_static) * 1000
let net_na = net_trip * 1e9
let trip_offset_na = abs(net_na)
echo "late_mv = $&late_mv"
echo "net_na = $&net_na"
echo "trip_offset_na = $&trip_offset_na"
.endc
.end

* Rajir bias: current of a vbn unit against 100 nA

* Feed 200 nA into iamp from a source with 100 Mohm beside it
vdd vdd 0 {vdd}
iamp vdd iamp 200n
ramp vdd iamp 100meg
xbias vdd 0 iamp vbn vbpc rajir_bias

* Hold a 1u/2u unit's drain at 0.6 V, and load vbn with two more unit gates
vunit unit 0 0.6
xunit unit vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xgates vdd vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=2

* Load vbpc with the mirror's two cascode gates
xcascin 0 vbpc vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=1
xcascout 0 vbpc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

.control
set num_threads=1
op

* Compare the unit's current with 100 nA
let unit_na = -i(vunit) * 1e9
let unit_error_pct = abs(unit_na / 100 - 1) * 100
let vbpc_v = v(vbpc)
let vbn_v = v(vbn)
echo "unit_na = $&unit_na"
echo "vbn_v = $&vbn_v"
echo "vbpc_v = $&vbpc_v"
echo "unit_error_pct = $&unit_error_pct"
.endc
.end

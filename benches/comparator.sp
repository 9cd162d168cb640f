* Rajir comparator: trip level on the conversion staircase

* Feed the supply, and vbn from 200 nA into two units sized as rajir_bias's reference
vdd vdd 0 {vdd}
ibias vdd vbn 200n
xunit vbn vbn 0 0 sg13_lv_nmos w=1.28u l=1.4u ng=1 m=2

* Drive the enable from logic and load each output with 10 fF
ven en_drive 0 {vdd}
ren en_drive cmp_en 1k
clow cmp_low 0 10f
chigh cmp_high 0 10f

* Hold vint at 0.05 V and 0.50 V behind 10 kohm with 1.8 pF to vss
vlow low_drive 0 0.05
rlow low_drive vint_low 10k
cintlow vint_low 0 1.8p
vhigh high_drive 0 0.50
rhigh high_drive vint_high 10k
cinthigh vint_high 0 1.8p

* Step each ramp up from 40 mV below vint, 0.5 mV every 0.25 us from 1 us, behind 1 kohm and 1 pF
* A linear ramp less a sawtooth gives the steps, with a breakpoint at each.
vlin lin 0 pwl(0 0 1u 0 41u 80m)
vsaw saw 0 pulse(0 0.5m 1u 249n 1n 0 250n)
bdaclow daclow 0 v=0.01 + v(lin) - v(saw)
rdaclow daclow ramp_low 1k
cdaclow ramp_low 0 1p
bdachigh dachigh 0 v=0.46 + v(lin) - v(saw)
rdachigh dachigh ramp_high 1k
cdachigh ramp_high 0 1p

xlow vdd 0 vint_low ramp_low vbn cmp_en cmp_low rajir_comparator
xhigh vdd 0 vint_high ramp_high vbn cmp_en cmp_high rajir_comparator

.control
set num_threads=1
tran 5n 41u

* Find each trip; a measure that fails keeps the -1 set here
let half = v(vdd)[0] / 2
let t_low = -1
let t_high = -1
meas tran t_low when v(cmp_low)=$&half rise=1
meas tran t_high when v(cmp_high)=$&half rise=1
if t_low lt 0
  echo "trip_failures = 1"
  quit
end
if t_high lt 0
  echo "trip_failures = 1"
  quit
end

* Read the ramp at each trip, less the held vint
meas tran ramp_at_low find v(ramp_low) at=$&t_low
meas tran vint_at_low find v(vint_low) at=$&t_low
meas tran ramp_at_high find v(ramp_high) at=$&t_high
meas tran vint_at_high find v(vint_high) at=$&t_high
let trip_low_mv = (ramp_at_low - vint_at_low) * 1000
let trip_high_mv = (ramp_at_high - vint_at_high) * 1000
let trip_mv = abs(trip_low_mv)
if abs(trip_high_mv) gt trip_mv
  let trip_mv = abs(trip_high_mv)
end
echo "trip_low_mv = $&trip_low_mv"
echo "trip_high_mv = $&trip_high_mv"
echo "trip_mv = $&trip_mv"
let trip_codes = trip_mv / 0.5
echo "trip_codes = $&trip_codes"
.endc
.end

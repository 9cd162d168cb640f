* Rajir IB source on its own, IB of the corner's section

* Take the section's target, in uA on a node that the control section reads
.param ib_target = {ibsec == 0 ? 0.734 : ibsec == 1 ? 1.162 : ibsec == 2 ? 1.740 : 2.489}
vtarget target 0 {ib_target}

* Supply the leaf and its reference
vdd vdd 0 {vdd}
iibref ibref 0 2u
ribref ibref 0 100meg

* Place the leaf with its output held by the injection node's source
xib vdd 0 ibref ibsec[3] ibsec[2] ibsec[1] ibsec[0] in rajir_ibsrc
vin in 0 0.35

* Turn the corner's section on at 1 us through 1 kohm, with 2 ns edges; an operating
* point takes the dc level, so the section is on there
vsec0 sec_a0 0 dc {ibsec == 0 ? vdd : 0} pulse(0 {ibsec == 0 ? vdd : 0} 1u 2n 2n 1 2)
rsec0 sec_a0 ibsec[0] 1k
vsec1 sec_a1 0 dc {ibsec == 1 ? vdd : 0} pulse(0 {ibsec == 1 ? vdd : 0} 1u 2n 2n 1 2)
rsec1 sec_a1 ibsec[1] 1k
vsec2 sec_a2 0 dc {ibsec == 2 ? vdd : 0} pulse(0 {ibsec == 2 ? vdd : 0} 1u 2n 2n 1 2)
rsec2 sec_a2 ibsec[2] 1k
vsec3 sec_a3 0 dc {ibsec == 3 ? vdd : 0} pulse(0 {ibsec == 3 ? vdd : 0} 1u 2n 2n 1 2)
rsec3 sec_a3 ibsec[3] 1k

.control
set num_threads=1
save i(vin) v(target)

* Read IB 2 us after the section turns on, and 10 us after, when the sequencer's settle ends
echo "ibsrc bench: section on at 1 us, reading IB at 3 us and 11 us"
tran 5n 11.2u
meas tran ib_off find i(vin) at=0.9u
meas tran ib_early find i(vin) at=3u
meas tran ib_on find i(vin) at=11u
meas tran ib_target_ua find v(target) at=11u
if ib_on gt 0
  let ib_ua = ib_on * 1e6
  let ib_error_pct = abs(ib_ua / ib_target_ua - 1) * 100
  let ib_settle_pct = abs(ib_early / ib_on - 1) * 100
  let ib_off_pa = ib_off * 1e12
  echo "ib_ua = $&ib_ua"
  echo "ib_off_pa = $&ib_off_pa"
  echo "ib_error_pct = $&ib_error_pct"
  echo "ib_settle_pct = $&ib_settle_pct"
else
  echo "ibsrc bench: no IB 10 us after the section turned on"
  echo "ib_failures = 1"
end

* Read IB at both ends of the injection node's range, from the operating point
echo "ibsrc bench: operating points with in at 0.25 and 0.50 V"
* Each op is a plot of its own, so carry the first current over in a variable
alter vin dc = 0.25
op
let ib_in250_ua = i(vin) * 1e6
echo "ib_in250_ua = $&ib_in250_ua"
set ib_low = $&ib_in250_ua
alter vin dc = 0.5
op
let ib_in500_ua = i(vin) * 1e6
echo "ib_in500_ua = $&ib_in500_ua"
let ib_in_delta_pct = abs($ib_low / ib_in500_ua - 1) * 100
echo "ib_in_delta_pct = $&ib_in_delta_pct"
.endc
.end

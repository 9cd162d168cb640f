* Rajir hold: step of hold when the switch opens

* Supply
vdd vdd 0 {vdd}

* Two holds, ramp_bias at 0.30 V and 0.50 V, each from a source behind 1 kohm and 1 pF
vlow low_source 0 0.30
rlow low_source ramp_low 1k
clow ramp_low 0 1p
xlow vdd 0 ramp_low hold_low phi_low rajir_hold

vhigh high_source 0 0.50
rhigh high_source ramp_high 1k
chigh ramp_high 0 1p
xhigh vdd 0 ramp_high hold_high phi_high rajir_hold

* Track for 10 us, then open both through 1 kohm with a 2 ns edge
vphi phi_drive 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rphi_low phi_drive phi_low 1k
rphi_high phi_drive phi_high 1k

.control
set num_threads=1
save v(hold_low) v(hold_high) v(ramp_low) v(ramp_high)
tran 2n 12.1u

* Read each hold just before the edge and 2 us after it
let before_low = -1
let after_low = -1
let before_high = -1
let after_high = -1
meas tran before_low find v(hold_low) at=9.99u
meas tran after_low find v(hold_low) at=12.002u
meas tran before_high find v(hold_high) at=9.99u
meas tran after_high find v(hold_high) at=12.002u
if before_low lt 0 or after_low lt 0 or before_high lt 0 or after_high lt 0
  echo "hold bench: a reading is missing"
  echo "injection_failures = 1"
  quit
end

* Check that each hold had settled onto its ramp_bias
meas tran ramp_low_v find v(ramp_low) at=9.99u
meas tran ramp_high_v find v(ramp_high) at=9.99u
let track_low_mv = (before_low - ramp_low_v) * 1000
let track_high_mv = (before_high - ramp_high_v) * 1000

* Report the larger magnitude
let low_mv = (after_low - before_low) * 1000
let high_mv = (after_high - before_high) * 1000
let injection_mv = abs(low_mv)
if abs(high_mv) gt injection_mv
  let injection_mv = abs(high_mv)
end
echo "track_low_mv = $&track_low_mv"
echo "track_high_mv = $&track_high_mv"
echo "low_mv = $&low_mv"
echo "high_mv = $&high_mv"
echo "injection_mv = $&injection_mv"
.endc
.end

* Rajir trip point: the bias at which acq rises, as a bias error

.include benches/search_front.spice

* Hold swept by the control section
vhold hold_a 0 0.4

.control
set num_threads=1
option method=gear reltol=1e-4

* Find what the bolometer carries with the OTA and the digitiser off: IB, less the leakage
* of the other pixels' switches, which the search and the slot share
alter vota dc = 0
alter vacq dc = 0

* Solve twice: the first operating point, reached by gmin stepping, can leave IB 0.8 % off
op
op
let value = -1 / i(vrb)
set rb_v = "$&value"
let value = v(vdd) / 2
set half = "$&value"
let value = i(vbolo)
set reference = "$&value"
let value = i(vbolo) * $rb_v
set centre = "$&value"
let value = v(vdd)
set vdd_v = "$&value"
alter vota dc = $vdd_v
alter vacq dc = $vdd_v
* Sweep the hold through the trip in steps of 40 uV, far enough for the OTA's offset, and read where acq rises
let value = $centre - 30m
set start = "$&value"
let value = $centre + 30m
set stop = "$&value"
dc vhold $start $stop 40u
let signal = i(vbolo) - $reference
let bias_error = signal * $rb_v * 1000
meas dc hold_trip when v(acq)=$half rise=1

* Read the currents 60 and 100 uV past the crossing, between points where acq is high,
* and extrapolate them back to it: the point where the reader flips can converge to a
* stray solution
let value = hold_trip + 60u
set near = "$&value"
let value = hold_trip + 100u
set far = "$&value"
meas dc error_near find bias_error at=$near
meas dc error_far find bias_error at=$far
meas dc signal_near find signal at=$near
meas dc signal_far find signal at=$far
let error_mv = error_near - (error_far - error_near) * 1.5
let signal_na = signal_near - (signal_far - signal_near) * 1.5
let signal_na = signal_na * 1e9
echo "signal_na = $&signal_na"
echo "hold_trip_v = $&hold_trip"
echo "error_mv = $&error_mv"
let magnitude = abs(error_mv)
echo "error_magnitude_mv = $&magnitude"
.endc
.end

* Rajir search latency: from the count passing the trip to acq

.include benches/search_front.spice

* Hold: a level from the control section, then a staircase of one code a step (or two)
* that starts 20 us in. A DC sweep sets time to the swept value, so the staircase stays
* off until the control section sets go.
vhold base 0 0.4
vstep step_length 0 0.25u
vgo go 0 0
bstair hold_a base v = v(go) * 97.65625u * floor(max(0, time - 20u) / v(step_length))

.control
set num_threads=1
option method=gear reltol=1e-4

* Find IB with the OTA and the digitiser off, then the static trip by a sweep of the hold
alter vota dc = 0
alter vacq dc = 0
op
op
let value = -1 / i(vrb)
set rb_v = "$&value"
let value = v(vdd) / 2
set half = "$&value"
let value = i(vbolo) * $rb_v
set centre = "$&value"
let value = v(vdd)
set vdd_v = "$&value"
alter vota dc = $vdd_v
alter vacq dc = $vdd_v
let value = $centre - 30m
set start = "$&value"
let value = $centre + 30m
set stop = "$&value"
dc vhold $start $stop 40u
meas dc hold_trip when v(acq)=$half rise=1
echo "hold_trip_v = $&hold_trip"
set trip_v = "$&hold_trip"

* Climb at one step a code and at two, from 4.5 codes below the trip (a window near its
* centre) and from 63.5 codes below it (a trip at a window's top); the code after the
* offset is the first above the trip
alter vgo dc = 1
foreach offset 4.5 63.5
  let value = $trip_v - $offset * 97.65625u
  set level = "$&value"
  alter vhold dc = $level
  foreach length 0.25u 0.5u
    alter vstep dc = $length
    let value = 20u + ($offset + 0.5) * $length + 25u
    set stop = "$&value"
    tran 10n $stop 0 20n
    meas tran acq_rise when v(acq)=$half rise=1
    let passing = 20u + ($offset + 0.5) * $length
    let steps = (acq_rise - passing) / 0.25u
    let codes = steps * 0.25u / $length
    if $offset lt 10
      echo "centred_codes = $&codes"
    else
      echo "tail_steps = $&steps"
    end
  end
end
.endc
.end

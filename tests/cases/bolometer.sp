* Bolometer model check
.include ../../benches/bolometer.spice

* Cold pixel at three temperatures, read at 1 mV so it barely heats
vcold p1 0 1m
xcold p1 0 zero heat1 rohm1 rajir_bolometer
vzero zero 0 0

* Biased pixel heating for 50 us
vbias p2 0 pwl(0 0 1n 0.35)
xhot p2 0 zero heat2 rohm2 rajir_bolometer

* Scene step of 1 K
vscene one 0 1
xscene p3 0 one heat3 rohm3 rajir_bolometer
vscene_bias p3 0 1m

.control
foreach celsius -20 26.85 27.85 50
  set temp = $celsius
  op
  let r = v(rohm1)
  let rs = v(rohm3)
  echo "r_$celsius = $&r"
  echo "r_scene_$celsius = $&rs"
end
set temp = 26.85
tran 0.1u 50u
let last = length(time) - 1
let rise = v(heat2)[last]
echo "rise_50us = $&rise"
.endc
.end

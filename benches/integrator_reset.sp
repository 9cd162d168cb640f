* Rajir integrator reset from the full-scale level

* Integration ends where vint reaches 0.55 V; the first run finds that time
.param t_stop = 100u
.param t_reset = {t_stop + 5u}

* Supply, and the mirror output as 180/8 nA with the output cascode's Norton parts
vdd vdd 0 {vdd}
iimir vdd imir 22.5n
rimir vdd imir 1g
cimir imir 0 5f

* Integrator, with the comparator's input gate as the load on vint
xint vdd 0 imir vint int_rst int_en rajir_integrator
cload vint 0 10f

* Controls through 1 kohm with 2 ns edges: reset, integrate, hold 5 us, reset
vrst rst_drive 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 {t_reset} 0 {t_reset + 2n} {vdd})
rrst rst_drive int_rst 1k
ven en_drive 0 pwl(0 0 10u 0 10.002u {vdd} {t_stop} {vdd} {t_stop + 2n} 0)
ren en_drive int_en 1k

.control
set num_threads=1
save v(vint) v(int_rst) v(int_en)

* Find the time at which vint reaches 0.55 V
let t_full = -1
tran 10n 100u
meas tran t_full when v(vint)=0.55 rise=1
if t_full lt 10u
  echo "reset_failures = 1"
  quit
end

* Integrate to that level, hold, and reset
alterparam t_stop = $&t_full
reset

* Keep the times as variables, since the next run starts a new plot
let t_end = t_full + 20u
let t_start = t_full + 4.9u
let t_read = t_full + 15u
set t_end = $&t_end
set t_start = $&t_start
set t_read = $&t_read
tran 10n $t_end
meas tran start_v find v(vint) at=$t_start
meas tran reset_v find v(vint) at=$t_read
if start_v lt 0.5
  echo "reset_failures = 1"
  quit
end
let reset_mv = reset_v * 1000
echo "start_v = $&start_v"
echo "reset_mv = $&reset_mv"
.endc
.end

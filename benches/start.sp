* Rajir mirror start: an integration after the transfer against one with the loop settled

* Take the section's IB and RB at the corner's temperature
.param ib_nominal = {ibsec == 0 ? 0.734u : ibsec == 1 ? 1.162u : ibsec == 2 ? 1.740u : 2.489u}
.param rb = {200k * exp(1800 * (1 / (temper + 273.15) - 1 / 300))}

* Supply and references
vdd vdd 0 {vdd}
iamp vdd iamp 200n
ramp vdd iamp 100meg
iibref ibref 0 2u
ribref ibref 0 100meg
xbias vdd 0 iamp vbn vbpc rajir_bias

* Front end, with ammeters on IB and on the injection current
xota vdd 0 hold in vbn ota_en gate rajir_ota
xbdi vdd 0 in gate vbn acq_en x acq rajir_bdi
xib vdd 0 ibref ibsec[3] ibsec[2] ibsec[1] ibsec[0] ibout rajir_ibsrc
vib ibout in 0
vis xm x 0
xpix vdd 0 sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8] sel[7] sel[6] sel[5] sel[4]
+ sel[3] sel[2] sel[1] sel[0] pix[15] pix[14] pix[13] pix[12] pix[11] pix[10] pix[9] pix[8]
+ pix[7] pix[6] pix[5] pix[4] pix[3] pix[2] pix[1] pix[0] in rajir_pixsel
cacq acq 0 10f
cwire in 0 40f

* Signal path: mirror, integrator, and the comparator off as the load on vint
xmirror vdd xm imir vbpc rajir_mirror
xint vdd 0 imir vint int_rst int_en rajir_integrator
xcmp vdd 0 vint ramp_conv vbn cmp_en cmp rajir_comparator
ccmp cmp 0 10f
vconv ramp_conv 0 0
rcen cmp_en 0 1k

* Bolometers as resistors, pixel 0 selected behind an ammeter
vbolo pix[0] bolo 0
rbolo bolo 0 {rb}
ridle1 pix[1] 0 {rb}
ridle2 pix[2] 0 {rb}
ridle3 pix[3] 0 {rb}
ridle4 pix[4] 0 {rb}
ridle5 pix[5] 0 {rb}
ridle6 pix[6] 0 {rb}
ridle7 pix[7] 0 {rb}
ridle8 pix[8] 0 {rb}
ridle9 pix[9] 0 {rb}
ridle10 pix[10] 0 {rb}
ridle11 pix[11] 0 {rb}
ridle12 pix[12] 0 {rb}
ridle13 pix[13] 0 {rb}
ridle14 pix[14] 0 {rb}
ridle15 pix[15] 0 {rb}

* Held bias, set by the control section for each IS
vhold hold_a 0 0.4
rhold hold_a hold 1k
chold hold 0 2p

* Sequence, each control through 1 kohm with 2 ns edges:
*   0 to 300 us    front end on, CINT in reset; 300 to 340 us the settled integration
*   341 to 541 us  a transfer: select and IB off, the OTA on for its last 4 us
*   541 to 611 us  settle, 611 to 651 us the integration that follows the transfer
vsel sel_a 0 pwl(0 {vdd} 341u {vdd} 341.002u 0 541u 0 541.002u {vdd})
rsel0 sel_a sel[0] 1k
rsel1 0 sel[1] 1k
rsel2 0 sel[2] 1k
rsel3 0 sel[3] 1k
rsel4 0 sel[4] 1k
rsel5 0 sel[5] 1k
rsel6 0 sel[6] 1k
rsel7 0 sel[7] 1k
rsel8 0 sel[8] 1k
rsel9 0 sel[9] 1k
rsel10 0 sel[10] 1k
rsel11 0 sel[11] 1k
rsel12 0 sel[12] 1k
rsel13 0 sel[13] 1k
rsel14 0 sel[14] 1k
rsel15 0 sel[15] 1k
bsec0 sec_a0 0 v = {abs(ibsec - 0) < 0.5 ? 1 : 0} * v(sel_a)
rsec0 sec_a0 ibsec[0] 1k
bsec1 sec_a1 0 v = {abs(ibsec - 1) < 0.5 ? 1 : 0} * v(sel_a)
rsec1 sec_a1 ibsec[1] 1k
bsec2 sec_a2 0 v = {abs(ibsec - 2) < 0.5 ? 1 : 0} * v(sel_a)
rsec2 sec_a2 ibsec[2] 1k
bsec3 sec_a3 0 v = {abs(ibsec - 3) < 0.5 ? 1 : 0} * v(sel_a)
rsec3 sec_a3 ibsec[3] 1k
vota ota_a 0 pwl(0 {vdd} 341u {vdd} 341.002u 0 537u 0 537.002u {vdd})
rota ota_a ota_en 1k
vacq acq_a 0 0
racq acq_a acq_en 1k
vrst rst_a 0 pwl(0 {vdd} 300u {vdd} 300.002u 0 341u 0 341.002u {vdd} 611u {vdd} 611.002u 0)
rrst rst_a int_rst 1k
ven en_a 0 pwl(0 0 300u 0 300.002u {vdd} 340u {vdd} 340.002u 0 611u 0 611.002u {vdd} 651u {vdd} 651.002u 0)
ren en_a int_en 1k

* Probes for the control section
vrb rb_probe 0 1
rrb rb_probe 0 {rb}

.control
set num_threads=1
option method=gear reltol=1e-4

* IS is what the bolometer draws beyond its current with the OTA off, which is IB less
* the leakage of the other pixels' switches; at fast_hot that leakage alone keeps the
* mirror above 40 nA, and the search and the slot share it
op
let value = -1 / i(vrb)
set rb_v = "$&value"
let value = v(vdd)
set vdd_v = "$&value"
compose off values 0 0 1 0
alter @vota[pwl] = off
op
let value = i(vbolo)
set reference = "$&value"
let value = i(vbolo) * $rb_v
set level = "$&value"
compose on values 0 $vdd_v 341u $vdd_v 341.002u 0 537u 0 537.002u $vdd_v
alter @vota[pwl] = on

* Trim the hold of each current first: an operating point after a transient does not
* converge in this deck
set index = 0
foreach target 5e-9 10e-9 15e-9 20e-9
  let value = $level + $target * $rb_v
  set hold_v = "$&value"
  repeat 10
    alter vhold dc = $hold_v
    op
    let value = $hold_v + ($target - (i(vbolo) - $reference)) * $rb_v
    set hold_v = "$&value"
  end
  alter vhold dc = $hold_v
  op
  let value = (i(vbolo) - $reference) * 1e9
  set is_now = "$&value"
  let value = abs((i(vbolo) - $reference) / $target - 1)
  set is_error_now = "$&value"
  if $index = 0
    set hold_0 = $hold_v
    set is_0 = $is_now
    set is_error_0 = $is_error_now
  end
  if $index = 1
    set hold_1 = $hold_v
    set is_1 = $is_now
    set is_error_1 = $is_error_now
  end
  if $index = 2
    set hold_2 = $hold_v
    set is_2 = $is_now
    set is_error_2 = $is_error_now
  end
  if $index = 3
    set hold_3 = $hold_v
    set is_3 = $is_now
    set is_error_3 = $is_error_now
  end
  let value = $index + 1
  set index = "$&value"
end

* Integrate once with the loop settled and once after the transfer
set worst = 0
set count = 0
set index = 0
foreach name 5 10 15 20
  if $index = 0
    set hold_v = $hold_0
    set is_now = $is_0
    set is_error_now = $is_error_0
  end
  if $index = 1
    set hold_v = $hold_1
    set is_now = $is_1
    set is_error_now = $is_error_1
  end
  if $index = 2
    set hold_v = $hold_2
    set is_now = $is_2
    set is_error_now = $is_error_2
  end
  if $index = 3
    set hold_v = $hold_3
    set is_now = $is_3
    set is_error_now = $is_error_3
  end
  alter vhold dc = $hold_v
  save v(vint) v(x)
  tran 0.1u 652u 0 0.25u
  meas tran settled find v(vint) at=340u
  meas tran after find v(vint) at=651u
  meas tran x_idle find v(x) at=535u
  meas tran x_start find v(x) at=611u
  meas tran x_settled find v(x) at=300u
  let error = (after - settled) / 0.5m
  let start_mv = (x_start - x_settled) * 1000
  echo "is_{$name}na_measured = $is_now"
  echo "error_{$name}na_lsb = $&error"
  echo "x_{$name}na_idle_v = $&x_idle"
  echo "x_{$name}na_start_mv = $&start_mv"
  if $is_error_now lt 0.05
    let value = $count + 1
    set count = "$&value"
    if abs(error) gt abs($worst)
      let value = error
      set worst = "$&value"
    end
  else
    echo "start bench: IS missed its target by more than 5 % at $name nA"
  end
  let value = $index + 1
  set index = "$&value"
end

* The figure is the worst magnitude, once every current ran in regulation
if $count = 4
  let value = abs($worst)
  echo "error_lsb = $&value"
end
.endc
.end

* Rajir held-bias error: acquired in the search, held after the transfer and 2.08 ms

.include spice/rajir_core.spice

* Take the section's IB and pedestal, and RB at the corner's temperature
.param ib_nominal = {ibsec == 0 ? 0.734u : ibsec == 1 ? 1.162u : ibsec == 2 ? 1.740u : 2.489u}
.param pedestal_codes = {ibsec == 0 ? 111 : ibsec == 1 ? 110 : ibsec == 2 ? 112 : 116}
.param rb = {200k * exp(1800 * (1 / (temper + 273.15) - 1 / 300))}

* Supply the core and its references
vdd vdd 0 {vdd}
iamp vdd iamp 200n
ramp vdd iamp 100meg
iibref ibref 0 2u
ribref ibref 0 100meg

xcore vdd 0 ibref iamp ibsec[3] ibsec[2] ibsec[1] ibsec[0] in ramp_bias ramp_conv
+ phi_b ota_en acq_en int_rst int_en cmp_en acq cmp rajir_core

* Pixel: one select switch on to the bolometer, and the other fifteen as one wide switch
* that is off, for their leakage
xsel in sel_on pix 0 sg13_lv_nmos w=2u l=0.25u ng=1 m=1
vbolo pix bolo 0
rbolo bolo 0 200k
cbolo pix 0 30f
xidle in 0 idle 0 sg13_lv_nmos w=30u l=0.25u ng=1 m=1
ridle idle 0 {rb}
cwire in 0 40f

* Load the decisions and park the integrator and comparator
cacq acq 0 10f
ccmp cmp 0 10f
vconv ramp_conv 0 0
vrst rst_a 0 {vdd}
rrst rst_a int_rst 1k
vint int_a 0 0
rint int_a int_en 1k
vcmp cmp_a 0 0
rcmp cmp_a cmp_en 1k

* Bias ramp: a DAC of the count behind 1 kohm and 1 pF; the control section writes the
* staircase of the search and of the two transfers into vdac
vdac ramp_a 0 pwl(0 0.2 1 0.2)
rramp ramp_a ramp_bias 1k
cramp ramp_bias 0 1p

* Controls through 1 kohm with 2 ns edges, each written by the control section; they start
* with every block on, so that the first operating point has no floating node
vphi phi_a 0 pwl(0 {vdd} 1 {vdd})
rphi phi_a phi_b 1k
vota ota_a 0 pwl(0 {vdd} 1 {vdd})
rota ota_a ota_en 1k
vacq acq_a 0 pwl(0 0 1 0)
racq acq_a acq_en 1k
vsel sel_a 0 pwl(0 {vdd} 1 {vdd})
rsel sel_a sel_on 1k
vsec0 sec_a0 0 pwl(0 {ibsec == 0 ? vdd : 0} 1 {ibsec == 0 ? vdd : 0})
rsec0 sec_a0 ibsec[0] 1k
vsec1 sec_a1 0 pwl(0 {ibsec == 1 ? vdd : 0} 1 {ibsec == 1 ? vdd : 0})
rsec1 sec_a1 ibsec[1] 1k
vsec2 sec_a2 0 pwl(0 {ibsec == 2 ? vdd : 0} 1 {ibsec == 2 ? vdd : 0})
rsec2 sec_a2 ibsec[2] 1k
vsec3 sec_a3 0 pwl(0 {ibsec == 3 ? vdd : 0} 1 {ibsec == 3 ? vdd : 0})
rsec3 sec_a3 ibsec[3] 1k

* Probes for the control section: the pixel's RB, IB and the pedestal at this corner
vrb rb_probe 0 1
rrb rb_probe 0 {rb}
vped ped_probe 0 {pedestal_codes}
vibn ib_probe 0 {ib_nominal}
vsecp sec_probe 0 {ibsec}

.control
set num_threads=1
option method=gear reltol=1e-4

* Read the corner's values once; values cross analyses as variables
op
let value = -1 / i(vrb)
set rb_nominal = "$&value"
let value = v(ped_probe)
set ped = "$&value"
let value = v(ib_probe)
set ib_v = "$&value"
let value = v(sec_probe)
set section = "$&value"
let value = v(vdd)
set vdd_v = "$&value"

* Step of 0.25 us and the bias LSB. The search window starts at step 296 (rajir_seq's
* SEARCH_MID - 64) with two steps a code and centres on step 360, 90 us after IB on;
* acq_en rises 16 steps (ACQ_LEAD) before it, and the search ends 3 steps after the
* window. A windowed transfer starts 16 codes low, dwells 8 steps on its target and
* opens half a step later.
set lsb = 97.65625e-6
set step = 0.25e-6
set edge = 2e-9
set t_search = 10e-6
set win_start = 296
set win_steps = 128

* Steps of the search: acq_en on and off, the last step, and the decision two steps
* after the window's centre
let value = $win_start - 16
set acq_step = "$&value"
let value = $win_start + $win_steps
set acq_off_step = "$&value"
let value = $acq_off_step + 3
set done_step = "$&value"
let value = $win_start + $win_steps / 2 + 2
set acquired_step = "$&value"

* Times of the control edges; the previous pixel's transfer starts 8.25 us after the
* search and this pixel's 25 us after that
let value = $t_search + $edge
set t_search_e = "$&value"
let value = $t_search + $done_step * $step
set t_done = "$&value"
let value = $t_done + $edge
set t_done_e = "$&value"
let value = $t_search + $acq_step * $step
set t_acq = "$&value"
let value = $t_acq + $edge
set t_acq_e = "$&value"
let value = $t_search + $acq_off_step * $step
set t_acq_off = "$&value"
let value = $t_acq_off + $edge
set t_acq_off_e = "$&value"
let value = $t_done + 0.5 * $step
set t_phi_done = "$&value"
let value = $t_phi_done + $edge
set t_phi_done_e = "$&value"
let value = $t_done + 8.25e-6
set t_previous = "$&value"
let value = $t_previous + 25e-6
set t_transfer = "$&value"
let value = $t_previous + $edge
set t_previous_e = "$&value"
let value = $t_previous + 0.5 * $step
set t_phi_previous = "$&value"
let value = $t_phi_previous + $edge
set t_phi_previous_e = "$&value"
let value = $t_previous + 24.5 * $step
set t_open_previous = "$&value"
let value = $t_open_previous + $edge
set t_open_previous_e = "$&value"
let value = $t_transfer + 0.5 * $step
set t_phi_transfer = "$&value"
let value = $t_phi_transfer + $edge
set t_phi_transfer_e = "$&value"
let value = $t_transfer + 24.5 * $step
set t_open = "$&value"
let value = $t_open + $edge
set t_open_e = "$&value"
let value = $t_transfer + 25 * $step
set t_settle = "$&value"
let value = $t_settle + $edge
set t_settle_e = "$&value"
let value = $t_search + $acquired_step * $step - $edge
set t_acquired = "$&value"
let value = $t_open + 1e-6
set t_opened = "$&value"
let value = $t_open + 2.08e-3
set t_held = "$&value"
let value = $t_held + 10e-6
set t_end = "$&value"

* Decided codes at the ends of the section's window: RB -10 % and +10 %
let value = floor((0.9 * $rb_nominal * $ib_v - 0.2) / $lsb + 0.5)
set code_0 = "$&value"
let value = floor((1.1 * $rb_nominal * $ib_v - 0.2) / $lsb + 0.5)
set code_1 = "$&value"

* Trim both levels first: an operating point after a long transient does not converge here
foreach level 0 1
  if $level = 0
    set code = $code_0
    set previous = $code_1
  else
    set code = $code_1
    set previous = $code_0
  end
  let value = $code + $ped
  set target = "$&value"
  let value = 0.2 + $target * $lsb
  set target_v = "$&value"

  * Hold the target with every block on, the digitiser off and the corner's section
  compose pts values 0 $target_v 1 $target_v
  alter @vdac[pwl] = pts
  compose high values 0 $vdd_v 1 $vdd_v
  compose low values 0 0 1 0
  alter @vphi[pwl] = high
  alter @vota[pwl] = high
  alter @vsel[pwl] = high
  alter @vacq[pwl] = low
  alter @vsec0[pwl] = low
  alter @vsec1[pwl] = low
  alter @vsec2[pwl] = low
  alter @vsec3[pwl] = low
  if $section = 0
    alter @vsec0[pwl] = high
  end
  if $section = 1
    alter @vsec1[pwl] = high
  end
  if $section = 2
    alter @vsec2[pwl] = high
  end
  if $section = 3
    alter @vsec3[pwl] = high
  end

  * Trim the bolometer until IS is the pedestal over RB, as in a slot. IB is what the
  * bolometer carries with the OTA off, which cuts the injection device off.
  let value = $rb_nominal * (0.9 + 0.2 * $level)
  set rb_pixel = "$&value"
  alter rbolo = $rb_pixel
  alter @vota[pwl] = low
  op
  let value = i(vbolo)
  set ib_here = "$&value"
  compose high values 0 $vdd_v 1 $vdd_v
  alter @vota[pwl] = high
  repeat 5
    op
    let value = v(bolo) / ($ib_here + $ped * $lsb / $rb_pixel)
    set rb_pixel = "$&value"
    alter rbolo = $rb_pixel
  end
  op
  let is_amp = i(vbolo) - $ib_here
  let is_na = is_amp * 1e9
  echo "is_level{$level}_na = $&is_na"
  let value = abs(is_amp / ($ped * $lsb / $rb_pixel) - 1)
  if $level = 0
    set is_error_0 = "$&value"
    set rb_pixel_0 = $rb_pixel
  else
    set is_error_1 = "$&value"
    set rb_pixel_1 = $rb_pixel
  end
end

set ok = 0
foreach level 0 1
  if $level = 0
    set code = $code_0
    set previous = $code_1
    set is_error = $is_error_0
    alter rbolo = $rb_pixel_0
  else
    set code = $code_1
    set previous = $code_0
    set is_error = $is_error_1
    alter rbolo = $rb_pixel_1
  end
  let value = $code + $ped
  set target = "$&value"


  * Controls of the search, the previous pixel's transfer and this transfer. The hold
  * tracks the parked ramp and the pixel is selected before the search, so the run starts
  * with no floating node.
  compose pts values 0 $vdd_v $t_done $vdd_v $t_done_e 0 $t_settle 0 $t_settle_e $vdd_v
  alter @vsel[pwl] = pts
  compose pts values 0 0 $t_search 0 $t_search_e $vdd_v $t_done $vdd_v $t_done_e 0 $t_settle 0 $t_settle_e $vdd_v
  if $section = 0
    alter @vsec0[pwl] = pts
  end
  if $section = 1
    alter @vsec1[pwl] = pts
  end
  if $section = 2
    alter @vsec2[pwl] = pts
  end
  if $section = 3
    alter @vsec3[pwl] = pts
  end
  compose pts values 0 0 $t_search 0 $t_search_e $vdd_v $t_done $vdd_v $t_done_e 0 $t_previous 0 $t_previous_e $vdd_v
  alter @vota[pwl] = pts
  compose pts values 0 0 $t_acq 0 $t_acq_e $vdd_v $t_acq_off $vdd_v $t_acq_off_e 0
  alter @vacq[pwl] = pts
  compose pts values 0 $vdd_v $t_phi_done $vdd_v $t_phi_done_e 0 $t_phi_previous 0 $t_phi_previous_e $vdd_v $t_open_previous $vdd_v $t_open_previous_e 0 $t_phi_transfer 0 $t_phi_transfer_e $vdd_v $t_open $vdd_v $t_open_e 0
  alter @vphi[pwl] = pts

  * Staircase: the search window around the code, the previous pixel's transfer to the
  * other end of the section's window, then this pixel's transfer, a count each step
  let points = vector(2400) * 0
  let n = 0
  let count = 0
  let t_edge = $t_search
  let j = 0
  while j le $done_step
    let now = $code - 32
    if j ge $win_start
      let now = $code - 32 + floor((j - $win_start) / 2)
    end
    if j ge $acq_off_step
      let now = $code + 31
    end
    if j ge $done_step
      let now = 0
    end
    let points[n] = t_edge
    let points[n + 1] = 0.2 + count * $lsb
    let points[n + 2] = t_edge + 1e-9
    let points[n + 3] = 0.2 + now * $lsb
    let n = n + 4
    let count = now
    let t_edge = t_edge + $step
    let j = j + 1
  end
  foreach slot 0 1
    if $slot = 0
      let t_edge = $t_previous
      let goal = $previous + $ped
    else
      let t_edge = $t_transfer
      let goal = $target
    end
    let j = 0
    while j lt 26
      let now = goal - 16 + j
      if j gt 16
        let now = goal
      end
      if j eq 25
        let now = 0
      end
      let points[n] = t_edge
      let points[n + 1] = 0.2 + count * $lsb
      let points[n + 2] = t_edge + 1e-9
      let points[n + 3] = 0.2 + now * $lsb
      let n = n + 4
      let count = now
      let t_edge = t_edge + $step
      let j = j + 1
    end
  end
  let points[n] = $t_end
  let points[n + 1] = 0.2
  let last = n + 1
  let staircase = points[0, last]
  alter @vdac[pwl] = staircase

  * Run the search, both transfers and 2.08 ms of hold with the loop in regulation
  save v(xcore.hold) v(ramp_bias)
  tran 0.05u $t_end 0 2u
  meas tran acquired find v(xcore.hold) at=$t_acquired
  meas tran opened find v(xcore.hold) at=$t_opened
  meas tran held find v(xcore.hold) at=$t_held
  let error = (acquired + $ped * $lsb - held) * 1000
  let opening = (acquired + $ped * $lsb - opened) * 1000
  echo "opening_level{$level}_mv = $&opening"
  echo "error_level{$level}_mv = $&error"
  if $is_error lt 0.05
    let value = error
    if $level = 0
      set error_0 = "$&value"
    else
      set error_1 = "$&value"
    end
    let value = $ok + 1
    set ok = "$&value"
  else
    echo "hold bench: IS missed its target by more than 5 % at level $level"
  end
end

* Report the larger error when both levels ran in regulation
if $ok = 2
  let e0 = $error_0
  let e1 = $error_1
  if abs(e0) gt abs(e1)
    echo "error_mv = $error_0"
  else
    echo "error_mv = $error_1"
  end
end
.endc
.end

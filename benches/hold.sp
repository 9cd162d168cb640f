* Rajir held-bias error, 2.08 ms after the hold opens

* Take the section's IB and pedestal, and RB at the corner's temperature
.param ib_nominal = {ibsec == 0 ? 0.734u : ibsec == 1 ? 1.162u : ibsec == 2 ? 1.740u : 2.489u}
.param pedestal = {(ibsec == 0 ? 111 : ibsec == 1 ? 110 : ibsec == 2 ? 112 : 116) * 97.65625u}
.param rb = {200k * exp(1800 * (1 / (temper + 273.15) - 1 / 300))}

.param t_open = 10u

* Supply the cell and its references
vdd vdd 0 {vdd}
iamp vdd iamp 200n
ramp vdd iamp 100meg
iibref ibref 0 0.5u
ribref ibref 0 100meg

* Place the hold and the front end, with ammeters on the bolometer and on IS
xbias vdd 0 iamp vbn vbpc rajir_bias
xhold vdd 0 ramp_bias hold phi_b rajir_hold
xbdi vdd 0 hold in x vbn ota_en acq_en acq rajir_bdi
xib vdd 0 ibref ibsec[3] ibsec[2] ibsec[1] ibsec[0] in rajir_ibsrc
vis xmir x 0
xmirror vdd xmir imir vbpc rajir_mirror
xpix vdd 0 sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8] sel[7] sel[6] sel[5] sel[4]
+ sel[3] sel[2] sel[1] sel[0] pix[15] pix[14] pix[13] pix[12] pix[11] pix[10] pix[9] pix[8]
+ pix[7] pix[6] pix[5] pix[4] pix[3] pix[2] pix[1] pix[0] in rajir_pixsel
cacq acq 0 5f
cwire in 0 40f

* Load the mirror with the integrator's input level
vint imir_a 0 0.25
rint imir_a imir 1k

* Model the bolometers as resistors, pixel 0 selected; the control section trims rbolo
vbolo pix[0] bolo 0
rbolo bolo 0 200k
cbolo pix[0] 0 30f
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

* Drive the bias ramp as a DAC behind 1 kohm and 1 pF: the held level, which the control
* section sets on vlevel, then 0.20 V from 11 us, 1 us after opening; braces are not
* expanded inside this source, so the time is written out
vlevel level 0 0.3
bramp ramp_a 0 v = v(level) + (0.2 - v(level)) * min(max((time - 11u) / 2n, 0), 1)
rramp ramp_a ramp_bias 1k
cramp ramp_bias 0 1p

* Drive the controls through 1 kohm with 2 ns edges: phi_b falls at t_open, OTA on, digitiser off
vphi phi_a 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 2n} 0)
rphi phi_a phi_b 1k
vota ota_a 0 {vdd}
rota ota_a ota_en 1k
vacq acq_a 0 0
racq acq_a acq_en 1k
vsec0 sec_a0 0 {ibsec == 0 ? vdd : 0}
rsec0 sec_a0 ibsec[0] 1k
vsec1 sec_a1 0 {ibsec == 1 ? vdd : 0}
rsec1 sec_a1 ibsec[1] 1k
vsec2 sec_a2 0 {ibsec == 2 ? vdd : 0}
rsec2 sec_a2 ibsec[2] 1k
vsec3 sec_a3 0 {ibsec == 3 ? vdd : 0}
rsec3 sec_a3 ibsec[3] 1k
vsel sel_on 0 {vdd}
rsel0 sel_on sel[0] 1k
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

* Probes for the control section: the pixel's RB, the pedestal and CB at this corner
vrb rb_probe 0 1
rrb rb_probe 0 {rb}
vped ped_probe 0 {pedestal}
vibn ib_probe 0 {ib_nominal}
vcb cb_probe 0 {cap_carea * 31.6 * 31.6 + 40e-18 * 4 * 31.6}

.control
set num_threads=1

* Read the corner's levels once; values cross analyses as variables, since each analysis
* starts a new plot and vectors stay behind in the old one
op
let value = -1 / i(vrb)
set rb_nominal = "$&value"
let value = v(ped_probe)
set ped_v = "$&value"
let value = v(cb_probe)
set cb_f = "$&value"

* Held levels at the ends of the section's window: RB -10 % and +10 %, plus the pedestal
let value = 0.9 * $rb_nominal * v(ib_probe) + $ped_v
set level_0 = "$&value"
let value = 1.1 * $rb_nominal * v(ib_probe) + $ped_v
set level_1 = "$&value"
set ok = 0

foreach k 0 1
  * Hold the level and trim the bolometer until IS is the pedestal over RB, as in a slot
  if $k = 0
    set level_k = $level_0
  else
    set level_k = $level_1
  end
  alter vlevel dc = $level_k
  save all
  let value = $rb_nominal * (0.9 + 0.2 * $k)
  set rb_pixel = "$&value"
  let value = $ped_v / $rb_pixel
  set is_target = "$&value"
  alter rbolo = $rb_pixel
  repeat 4
    op
    let value = v(bolo) / (i(vbolo) + $is_target - i(vis))
    set rb_next = "$&value"
    alter rbolo = $rb_next
  end
  op
  let is_na = i(vis) * 1e9
  let is_error = abs(i(vis) / $is_target - 1)
  if $k = 0
    echo "is_low_na = $&is_na"
  else
    echo "is_high_na = $&is_na"
  end
  if is_error > 0.05
    echo "hold bench: IS missed its target by more than 5 %"
  else
    let value = $ok + 1
    set ok = "$&value"
  end

  * Open the hold and wait a slot
  save v(ramp_bias) v(hold) @n.xhold.xmd.nsg13_lv_nmos[ige] @n.xhold.xmd.nsg13_lv_nmos[ibe]
  + @n.xhold.xms.nsg13_lv_nmos[ide] @n.xhold.xms.nsg13_lv_nmos[ijd] @n.xbdi.xm2.nsg13_lv_pmos[ige]
  tran 100n 2.1m 0 1u
  meas tran v_open find v(ramp_bias) at=9.9u
  meas tran v_early find v(hold) at=20u
  meas tran v_late find v(hold) at=2.09m
  let value = (v_open - v_late) * 1000
  if $k = 0
    set error_0 = "$&value"
  else
    set error_1 = "$&value"
  end

  * Keep each device's current into the hold node, 10 us after opening
  meas tran dummy_gate find @n.xhold.xmd.nsg13_lv_nmos[ige] at=20u
  meas tran dummy_bulk find @n.xhold.xmd.nsg13_lv_nmos[ibe] at=20u
  meas tran switch_drain find @n.xhold.xms.nsg13_lv_nmos[ide] at=20u
  meas tran switch_junction find @n.xhold.xms.nsg13_lv_nmos[ijd] at=20u
  meas tran ota_gate find @n.xbdi.xm2.nsg13_lv_pmos[ige] at=20u
  let i_dummy_gate_pa = dummy_gate * 1e12
  let i_switch_pa = -(switch_drain + switch_junction) * 1e12
  let i_ota_gate_pa = ota_gate * 1e12
  let i_junction_pa = (dummy_bulk + switch_junction) * 1e12
  let i_total_pa = i_dummy_gate_pa + i_switch_pa + i_ota_gate_pa + i_junction_pa
  let i_droop_pa = $cb_f * (v_late - v_early) / 2.07m * 1e12
end

* Report only when both levels ran in regulation; the currents are those of the high level
if $ok = 2
  let error_low_mv = $error_0
  let error_high_mv = $error_1
  if abs(error_low_mv) > abs(error_high_mv)
    let error_mv = error_low_mv
  else
    let error_mv = error_high_mv
  end
  echo "level_low_v = $level_0"
  echo "level_high_v = $level_1"
  echo "error_low_mv = $&error_low_mv"
  echo "error_high_mv = $&error_high_mv"
  echo "error_mv = $&error_mv"
  echo "i_dummy_gate_pa = $&i_dummy_gate_pa"
  echo "i_switch_pa = $&i_switch_pa"
  echo "i_ota_gate_pa = $&i_ota_gate_pa"
  echo "i_junction_pa = $&i_junction_pa"
  echo "i_total_pa = $&i_total_pa"
  echo "i_droop_pa = $&i_droop_pa"
end
.endc
.end

* Rajir hold-node currents by device, schematic only

* Take the section's IB and pedestal, and RB at the corner's temperature
.param ib_nominal = {ibsec == 0 ? 0.734u : ibsec == 1 ? 1.162u : ibsec == 2 ? 1.740u : 2.489u}
.param pedestal = {(ibsec == 0 ? 111 : ibsec == 1 ? 110 : ibsec == 2 ? 112 : 116) * 97.65625u}
.param rb = {200k * exp(1800 * (1 / (temper + 273.15) - 1 / 300))}

* Supply and references
vdd vdd 0 {vdd}
iamp vdd iamp 200n
ramp vdd iamp 100meg
iibref ibref 0 2u
ribref ibref 0 100meg

* Hold, open, with its node set by a source whose current is the sum of the devices'
xbias vdd 0 iamp vbn vbpc rajir_bias
xhold vdd 0 ramp_bias hold phi_b rajir_hold
vhold hold_a 0 0.3
rhold_probe hold_a hold 1m
vramp ramp_bias 0 0.2
vphi phi_b 0 0

* Front end in regulation on the pixel
xota vdd 0 hold in vbn ota_en gate rajir_ota
xbdi vdd 0 in gate vbn acq_en x acq rajir_bdi
xib vdd 0 ibref ibsec[3] ibsec[2] ibsec[1] ibsec[0] in rajir_ibsrc
xmirror vdd x imir vbpc rajir_mirror
vint imir 0 0.25
xpix vdd 0 sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8] sel[7] sel[6] sel[5] sel[4]
+ sel[3] sel[2] sel[1] sel[0] pix[15] pix[14] pix[13] pix[12] pix[11] pix[10] pix[9] pix[8]
+ pix[7] pix[6] pix[5] pix[4] pix[3] pix[2] pix[1] pix[0] in rajir_pixsel
cacq acq 0 5f
rbolo pix[0] 0 200k
ridle pix[1] 0 {rb}
vsel sel[0] 0 {vdd}
vota ota_en 0 {vdd}
vacq acq_en 0 0
vsec0 ibsec[0] 0 {ibsec == 0 ? vdd : 0}
vsec1 ibsec[1] 0 {ibsec == 1 ? vdd : 0}
vsec2 ibsec[2] 0 {ibsec == 2 ? vdd : 0}
vsec3 ibsec[3] 0 {ibsec == 3 ? vdd : 0}
rsel sel[1] 0 1k
rsel2 sel[2] 0 1k
rsel3 sel[3] 0 1k
rsel4 sel[4] 0 1k
rsel5 sel[5] 0 1k
rsel6 sel[6] 0 1k
rsel7 sel[7] 0 1k
rsel8 sel[8] 0 1k
rsel9 sel[9] 0 1k
rsel10 sel[10] 0 1k
rsel11 sel[11] 0 1k
rsel12 sel[12] 0 1k
rsel13 sel[13] 0 1k
rsel14 sel[14] 0 1k
rsel15 sel[15] 0 1k
rpix2 pix[2] 0 {rb}
rpix3 pix[3] 0 {rb}
rpix4 pix[4] 0 {rb}
rpix5 pix[5] 0 {rb}
rpix6 pix[6] 0 {rb}
rpix7 pix[7] 0 {rb}
rpix8 pix[8] 0 {rb}
rpix9 pix[9] 0 {rb}
rpix10 pix[10] 0 {rb}
rpix11 pix[11] 0 {rb}
rpix12 pix[12] 0 {rb}
rpix13 pix[13] 0 {rb}
rpix14 pix[14] 0 {rb}
rpix15 pix[15] 0 {rb}

* Probes for the control section
vrb rb_probe 0 1
rrb rb_probe 0 {rb}
vibn ib_probe 0 {ib_nominal}
vped ped_probe 0 {pedestal}

.control
set num_threads=1
op
let value = -1 / i(vrb)
set rb_v = "$&value"
let value = v(ib_probe) * $rb_v + v(ped_probe)
set centre = "$&value"

* Currents into hold at the ends of the section's window, RB -10 % and +10 %
foreach end 0.9 1.1
  let value = $centre * $end
  alter vhold dc = $&value
  let value = $rb_v * $end
  alter rbolo = $&value
  op
  let level_mv = v(hold) * 1000
  let dummy_gate = @n.xhold.xmd.nsg13_lv_nmos[ige] * 1e12
  let dummy_bulk = @n.xhold.xmd.nsg13_lv_nmos[ibe] * 1e12
  let switch = -(@n.xhold.xms.nsg13_lv_nmos[ide] + @n.xhold.xms.nsg13_lv_nmos[ijd]) * 1e12
  let ota_gate = @n.xota.xm2.nsg13_lv_pmos[ige] * 1e12
  let source = i(vhold) * 1e12
  echo "level_mv = $&level_mv"
  echo "dummy_gate_pa = $&dummy_gate"
  echo "dummy_bulk_pa = $&dummy_bulk"
  echo "switch_pa = $&switch"
  echo "ota_gate_pa = $&ota_gate"
  let sum = dummy_gate + dummy_bulk + switch + ota_gate
  echo "sum_pa = $&sum"
  echo "total_pa = $&source"
end
.endc
.end

* Rajir cell: search, transfer, integration and conversion with the sequencer

.include spice/rajir_cell.spice
.include spice/rajir_core.spice
.include benches/bolometer.spice

.param slow_search = 1
.param lsb_bias = 97.65625u
.param lsb_conv = 0.5m
.param ib_section = {0.734u * (ibsec == 0) + 1.162u * (ibsec == 1) + 1.740u * (ibsec == 2) + 2.489u * (ibsec == 3)}
.csparam supply = {vdd}

* Expected bias code of a pixel, heated for 90 us, as the search's starting hint
.func resistance(r300) {r300 * exp(1800 * (1 / (temper + 273.15) - 1 / 300))}
.func heated(r300) {resistance(r300) * (1 - 0.02 * ib_section * ib_section * resistance(r300) * 90e-6 / 5e-11)}
.func hint(r300) {floor((ib_section * heated(r300) - 0.2) / 97.65625e-6 + 0.5)}
.func bit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}

* Supplies, with the references on their own source so that their power is counted
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iamp vref iamp 200n
ramp vref iamp 100meg
iibref ibref 0 2u
ribref ibref 0 100meg

* Cell
xcell vdd 0 ibref iamp ibsec[3] ibsec[2] ibsec[1] ibsec[0] ramp_bias ramp_conv
+ phi_b ota_en acq_en int_rst int_en cmp_en acq cmp
+ sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8] sel[7] sel[6] sel[5] sel[4] sel[3] sel[2] sel[1] sel[0]
+ pix[15] pix[14] pix[13] pix[12] pix[11] pix[10] pix[9] pix[8] pix[7] pix[6] pix[5] pix[4] pix[3] pix[2] pix[1] pix[0]
+ rajir_cell

* Thermal pixels at RB -10 % and +10 %, each behind an ammeter
vbolo0 pix[0] bolo0 0
xbolo0 bolo0 0 scene heat0 rohm0 rajir_bolometer r300=180k
vbolo1 pix[1] bolo1 0
xbolo1 bolo1 0 scene heat1 rohm1 rajir_bolometer r300=220k

* Start both pixels at the ambient temperature. The operating point would otherwise put
* pixel 0's thermal node at the steady state of the start-up's current, up to 90 K.
.ic v(heat0)=0 v(heat1)=0

* Idle pixels
rpix2 pix[2] 0 200k
rpix3 pix[3] 0 200k
rpix4 pix[4] 0 200k
rpix5 pix[5] 0 200k
rpix6 pix[6] 0 200k
rpix7 pix[7] 0 200k
rpix8 pix[8] 0 200k
rpix9 pix[9] 0 200k
rpix10 pix[10] 0 200k
rpix11 pix[11] 0 200k
rpix12 pix[12] 0 200k
rpix13 pix[13] 0 200k
rpix14 pix[14] 0 200k
rpix15 pix[15] 0 200k

* Clock of 4 MHz from a gated digital ring, started after the operating point and
* stopped for 31 ms while the host asks for a pause. Its edges are events, so the analog
* solver never has to find them.
vstart start 0 pwl(0 0 10n 0 11n 1)
astart [start] [started] setting
adelay d27 resume gap
.model gap d_buffer rise_delay=31m fall_delay=1n
agate [~d27 resume] running gate
.model gate d_or rise_delay=1n fall_delay=1n
ago [running started] go both
.model both d_and rise_delay=1n fall_delay=1n
aring [~go clk_d] clk_d ring
.model ring d_nor rise_delay=125n fall_delay=125n

* Put an analog breakpoint 10 ns before every clock edge. d_cosim can't take back a
* step, and short steps into each edge keep ngspice from rejecting one after the
* logic has acted.
aearly clk_d early_d early
.model early d_buffer rise_delay=115n fall_delay=115n
aearly_a [early_d] [early] unit
rearly early 0 1meg

* Sequencer and testbench host, compiled by Verilator
ahost [h1_11 h1_10 h1_9 h1_8 h1_7 h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 h0_11 h0_10 h0_9 h0_8 h0_7 h0_6 h0_5 h0_4 h0_3 h0_2 h0_1 h0_0 slow_d sec1_d sec0_d resume cmp_d acq_d clk_d]
+ [d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] host
.model host d_cosim simulation="$ROOT/build/rtl/host/cell_host.so"

* Testbench settings as static bits for the host: section, search speed and hints
bsec0 sec0 0 v = {bit(ibsec, 0)}
bsec1 sec1 0 v = {bit(ibsec, 1)}
vslow slow 0 {slow_search}
bh0_0 h0a_0 0 v = bit(hint(180e3), 0)
bh1_0 h1a_0 0 v = bit(hint(220e3), 0)
bh0_1 h0a_1 0 v = bit(hint(180e3), 1)
bh1_1 h1a_1 0 v = bit(hint(220e3), 1)
bh0_2 h0a_2 0 v = bit(hint(180e3), 2)
bh1_2 h1a_2 0 v = bit(hint(220e3), 2)
bh0_3 h0a_3 0 v = bit(hint(180e3), 3)
bh1_3 h1a_3 0 v = bit(hint(220e3), 3)
bh0_4 h0a_4 0 v = bit(hint(180e3), 4)
bh1_4 h1a_4 0 v = bit(hint(220e3), 4)
bh0_5 h0a_5 0 v = bit(hint(180e3), 5)
bh1_5 h1a_5 0 v = bit(hint(220e3), 5)
bh0_6 h0a_6 0 v = bit(hint(180e3), 6)
bh1_6 h1a_6 0 v = bit(hint(220e3), 6)
bh0_7 h0a_7 0 v = bit(hint(180e3), 7)
bh1_7 h1a_7 0 v = bit(hint(220e3), 7)
bh0_8 h0a_8 0 v = bit(hint(180e3), 8)
bh1_8 h1a_8 0 v = bit(hint(220e3), 8)
bh0_9 h0a_9 0 v = bit(hint(180e3), 9)
bh1_9 h1a_9 0 v = bit(hint(220e3), 9)
bh0_10 h0a_10 0 v = bit(hint(180e3), 10)
bh1_10 h1a_10 0 v = bit(hint(220e3), 10)
bh0_11 h0a_11 0 v = bit(hint(180e3), 11)
bh1_11 h1a_11 0 v = bit(hint(220e3), 11)
asettings [sec0 sec1 slow h0a_0 h1a_0 h0a_1 h1a_1 h0a_2 h1a_2 h0a_3 h1a_3 h0a_4 h1a_4 h0a_5 h1a_5 h0a_6 h1a_6 h0a_7 h1a_7 h0a_8 h1a_8 h0a_9 h1a_9 h0a_10 h1a_10 h0a_11 h1a_11]
+ [sec0_d sec1_d slow_d h0_0 h1_0 h0_1 h1_1 h0_2 h1_2 h0_3 h1_3 h0_4 h1_4 h0_5 h1_5 h0_6 h1_6 h0_7 h1_7 h0_8 h1_8 h0_9 h1_9 h0_10 h1_10 h0_11 h1_11] setting
.model setting adc_bridge in_low=0.5 in_high=0.5

* Cell controls, 2 ns edges behind 1 kohm
actl [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11]
+ [sel_h0 sel_a1 ibsec_a0 ibsec_a1 ibsec_a2 ibsec_a3 ota_en_a acq_en_a phi_b_h int_rst_h int_en_a cmp_en_a] control
.model control dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n
rsel0 sel_a0 sel[0] 1k

* Start-up: for the first microsecond, while the host is still in reset, the testbench
* closes the hold switch, selects pixel 0 and resets CINT, so that hold, in and vint each
* have a DC path and the operating point has no floating node
vboot boot 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
bsel0 sel_a0 0 v = max(v(sel_h0), v(boot))
bphi phi_b_a 0 v = max(v(phi_b_h), v(boot))
brst int_rst_a 0 v = max(v(int_rst_h), v(boot))
rsel1 sel_a1 sel[1] 1k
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
ribsec0 ibsec_a0 ibsec[0] 1k
ribsec1 ibsec_a1 ibsec[1] 1k
ribsec2 ibsec_a2 ibsec[2] 1k
ribsec3 ibsec_a3 ibsec[3] 1k
rota ota_en_a ota_en 1k
racq acq_en_a acq_en 1k
rphi phi_b_a phi_b 1k
rrst int_rst_a int_rst 1k
rint int_en_a int_en 1k
rcmp cmp_en_a cmp_en 1k

* Decisions back to the logic, each loaded like a logic input
cacq acq 0 10f
ccmp cmp 0 10f
adec [cmp acq] [cmp_d acq_d] decision
.model decision adc_bridge in_low={vdd/2} in_high={vdd/2}

* Column ramps: DACs of the count behind 1 kohm and 1 pF
acount [d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24]
+ [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 rsel] unit
.model unit dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
bbias bias_src 0 v = 0.2 + (1 - v(rsel)) * {lsb_bias} * (1*v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11))
rbias bias_src ramp_bias 1k
cbias ramp_bias 0 1p
bconv conv_src 0 v = v(rsel) * {lsb_conv} * (1*v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9))
rconv conv_src ramp_conv 1k
cconv ramp_conv 0 1p

* Scene in kelvin, and the phase markers for the averages
amark [d25 d26 d28 d29 d30 d31 d0 d1 d2 d3 d4 d5 d6 d9 d10 d11 d27]
+ [hot cold done fail mk_ib mk_zero u_sel0 u_sel1 u_ib0 u_ib1 u_ib2 u_ib3 u_ota u_rst u_int u_cmp u_pause] unit
bscene scene 0 v = v(hot) * (1 - v(cold)) - 0.5 * v(cold) * (1 - v(hot)) - 3 * v(hot) * v(cold)
bibany ibany 0 v = min(1, v(u_ib0) + v(u_ib1) + v(u_ib2) + v(u_ib3))
bmk_ib0 mk_ib0 0 v = v(mk_ib) * v(u_sel0)
bmk_ib1 mk_ib1 0 v = v(mk_ib) * v(u_sel1)
bmk_zero0 mk_zero0 0 v = v(mk_zero) * v(u_sel0)
bmk_zero1 mk_zero1 0 v = v(mk_zero) * v(u_sel1)
bmk_settle mk_settle 0 v = v(u_rst) * v(ibany)
bmk_integ mk_integ 0 v = v(u_int)
bmk_xota mk_xota 0 v = v(u_ota) * (1 - v(ibany)) * (1 - v(u_cmp))
bmk_conv mk_conv 0 v = v(u_cmp)
bmk_idle mk_idle 0 v = v(u_pause)

.control
* Run until the host is done
save i(vdd) i(vref) i(vbolo0) i(vbolo1) v(rohm0) v(rohm1) v(mk_ib0) v(mk_ib1)
+ v(mk_zero0) v(mk_zero1) v(mk_settle) v(mk_integ) v(mk_xota) v(mk_conv) v(mk_idle)
+ v(done) v(fail)
stop when v(done) > 0.5
tran 0.25u 0.6 0 100u

let last = length(time) - 1
let finished = v(done)[last]
let failed = v(fail)[last]
echo "done = $&finished" > cell_integrals.txt
echo "fail = $&failed" >> cell_integrals.txt

* Integrals over each marker, for tools/cell_figures.py
let current = -i(vdd) - i(vref)
foreach pixel 0 1
  let integral = integ(v(mk_ib$pixel))
  let total = integral[last]
  echo "time_ib$pixel = $&total" >> cell_integrals.txt
  let integral = integ(i(vbolo$pixel) * v(mk_ib$pixel))
  let total = integral[last]
  echo "charge_ib$pixel = $&total" >> cell_integrals.txt

  * Mean current over the first and the second half of the IB marker, split at its
  * centre in time; a step or a drift under the marker shows as a difference, while a
  * spike at a control edge a few ns long does not
  let inside = v(mk_ib$pixel) gt 0.5
  let part = integ(inside)
  let integral = integ(time * inside)
  let centre = integral[last] / part[last]
  let early = inside * (time lt centre)
  let late = inside * (time ge centre)
  let integral = integ(i(vbolo$pixel) * early)
  let part = integ(early)
  let mean = integral[last] / part[last]
  echo "ib_early$pixel = $&mean" >> cell_integrals.txt
  let integral = integ(i(vbolo$pixel) * late)
  let part = integ(late)
  let mean = integral[last] / part[last]
  echo "ib_late$pixel = $&mean" >> cell_integrals.txt
  let integral = integ(v(mk_zero$pixel))
  let total = integral[last]
  echo "time_zero$pixel = $&total" >> cell_integrals.txt
  let integral = integ(i(vbolo$pixel) * v(mk_zero$pixel))
  let total = integral[last]
  echo "charge_zero$pixel = $&total" >> cell_integrals.txt
  let integral = integ(v(rohm$pixel) * v(mk_zero$pixel))
  let total = integral[last]
  echo "ohm_seconds_zero$pixel = $&total" >> cell_integrals.txt
end
foreach phase settle integ xota conv idle
  let integral = integ(v(mk_$phase))
  let total = integral[last]
  echo "time_$phase = $&total" >> cell_integrals.txt
  let integral = integ(current * v(mk_$phase))
  let total = integral[last]
  echo "charge_$phase = $&total" >> cell_integrals.txt
end
echo "vdd = $&supply" >> cell_integrals.txt
.endc
.end

* Rajir start-up search: first windows ending just above the trip, one step a code

.include spice/rajir_cell.spice
.include spice/rajir_core.spice
.include benches/bolometer.spice

.param lsb_bias = 97.65625u

* End of the first pixel's first window. At -2.5 C in section 0 at the slow corner a
* 200 kohm pixel settles on code 803, and a window ending 804 or above can see the count
* pass the trip while the decision lands after its last code.
.param first_end = 804
.func bit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}

* Supplies and references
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

* Four thermal pixels of 200 kohm at 300 K, and twelve idle ones
vscene scene 0 0
xbolo0 pix[0] 0 scene heat0 rohm0 rajir_bolometer r300=200k
xbolo1 pix[1] 0 scene heat1 rohm1 rajir_bolometer r300=200k
xbolo2 pix[2] 0 scene heat2 rohm2 rajir_bolometer r300=200k
xbolo3 pix[3] 0 scene heat3 rohm3 rajir_bolometer r300=200k

* Start the pixels at the ambient temperature. The operating point would otherwise put
* pixel 0's thermal node at the steady state of the start-up's current, up to 90 K.
.ic v(heat0)=0 v(heat1)=0 v(heat2)=0 v(heat3)=0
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

* Clock of 4 MHz from a gated digital ring, stopped for 31 ms between search frames
vstart start 0 pwl(0 0 10n 0 11n 1)
astart [start] [started] setting
adelay d20 resume gap
.model gap d_buffer rise_delay=31m fall_delay=1n
agate [~d20 resume] running gate
.model gate d_or rise_delay=1n fall_delay=1n
ago [running started] go both
.model both d_and rise_delay=1n fall_delay=1n
aring [~go clk_d] clk_d ring
.model ring d_nor rise_delay=125n fall_delay=125n

* Put an analog breakpoint 10 ns before every clock edge, as the cell testbench does
aearly clk_d early_d early
.model early d_buffer rise_delay=115n fall_delay=115n
aearly_a [early_d] [early] unit
rearly early 0 1meg

* Sequencer and its host, compiled by Verilator
ahost [slow_d e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0 sec1_d sec0_d resume acq_d clk_d]
+ [d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] host
.model host d_cosim simulation="$ROOT/build/rtl/acquire/acquire_host.so"

* Static settings: section, one step a code, and the first window's end
bsec0 sec0 0 v = {bit(ibsec, 0)}
bsec1 sec1 0 v = {bit(ibsec, 1)}
vslow slow 0 0
be0 ea0 0 v = {bit(first_end, 0)}
be1 ea1 0 v = {bit(first_end, 1)}
be2 ea2 0 v = {bit(first_end, 2)}
be3 ea3 0 v = {bit(first_end, 3)}
be4 ea4 0 v = {bit(first_end, 4)}
be5 ea5 0 v = {bit(first_end, 5)}
be6 ea6 0 v = {bit(first_end, 6)}
be7 ea7 0 v = {bit(first_end, 7)}
be8 ea8 0 v = {bit(first_end, 8)}
be9 ea9 0 v = {bit(first_end, 9)}
be10 ea10 0 v = {bit(first_end, 10)}
be11 ea11 0 v = {bit(first_end, 11)}
asettings [sec0 sec1 slow ea0 ea1 ea2 ea3 ea4 ea5 ea6 ea7 ea8 ea9 ea10 ea11]
+ [sec0_d sec1_d slow_d e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11] setting
.model setting adc_bridge in_low=0.5 in_high=0.5

* Cell controls, 2 ns edges behind 1 kohm
actl [d0 d1 d2 d3 d4 d5 d6 d7]
+ [sel_h0 sel_a1 sel_a2 sel_a3 ib_on ota_en_a acq_en_a phi_b_h] control
.model control dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n
bibsec0 ibsec_a0 0 v = v(ib_on) * {abs(ibsec - 0) < 0.5}
bibsec1 ibsec_a1 0 v = v(ib_on) * {abs(ibsec - 1) < 0.5}
bibsec2 ibsec_a2 0 v = v(ib_on) * {abs(ibsec - 2) < 0.5}
bibsec3 ibsec_a3 0 v = v(ib_on) * {abs(ibsec - 3) < 0.5}
rsel0 sel_a0 sel[0] 1k
rsel1 sel_a1 sel[1] 1k
rsel2 sel_a2 sel[2] 1k
rsel3 sel_a3 sel[3] 1k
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
rint 0 int_en 1k
rcmp 0 cmp_en 1k

* Start-up: for the first microsecond the testbench closes the hold switch, selects pixel 0
* and resets CINT, so that every node has a DC path at the operating point
vboot boot 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
bsel0 sel_a0 0 v = max(v(sel_h0), v(boot))
bphi phi_b_a 0 v = max(v(phi_b_h), v(boot))
brst int_rst_a 0 v = v(boot)

* Decision back to the logic, loaded like a logic input
cacq acq 0 10f
ccmp cmp 0 10f
rcmpload cmp 0 1meg
adec [acq] [acq_d] decision
.model decision adc_bridge in_low={vdd/2} in_high={vdd/2}

* Bias ramp: a DAC of the count behind 5 kohm and 2 pF; the conversion ramp rests at 0
acount [d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19]
+ [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11] unit
.model unit dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
bbias bias_src 0 v = 0.2 + {lsb_bias} * (1*v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11))
rbias bias_src ramp_bias 5k
cbias ramp_bias 0 2p
vconv ramp_conv 0 0

* End of the run
astatus [d21] [done] unit

.control
save v(done) v(acq) v(heat0) v(acq_en) v(xcell.in)
stop when v(done) > 0.5
tran 0.25u 0.3 0 100u
let last = length(time) - 1
let finished = v(done)[last]
echo "acquire: host finished = $&finished"
.endc
.end

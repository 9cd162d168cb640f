* Rajir readout noise at the 0 K point

* Take the section's IB and pedestal, and RB at the corner's temperature
.param ib_nominal = {ibsec == 0 ? 0.734u : ibsec == 1 ? 1.162u : ibsec == 2 ? 1.740u : 2.489u}
.param pedestal = {(ibsec == 0 ? 111 : ibsec == 1 ? 110 : ibsec == 2 ? 112 : 116) * 97.65625u}
.param rb = {200k * exp(1800 * (1 / (temper + 273.15) - 1 / 300))}
.option sparse

* Supply the cell and its references
vdd vdd 0 {vdd}
iamp vdd iamp 200n
ramp vdd iamp 100meg
iibref ibref 0 2u
ribref ibref 0 100meg

* Place the blocks, with an ammeter on IB
xbias vdd 0 iamp vbn vbpc rajir_bias
xib vdd 0 ibref ibsec[3] ibsec[2] ibsec[1] ibsec[0] ibout rajir_ibsrc
vib ibout in 0
xota vdd 0 hold in vbn ota_en gate rajir_ota
xbdi vdd 0 in gate vbn acq_en x acq rajir_bdi
xmirror vdd x imir vbpc rajir_mirror
xpix vdd 0 sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8] sel[7] sel[6] sel[5] sel[4]
+ sel[3] sel[2] sel[1] sel[0] pix[15] pix[14] pix[13] pix[12] pix[11] pix[10] pix[9] pix[8]
+ pix[7] pix[6] pix[5] pix[4] pix[3] pix[2] pix[1] pix[0] in rajir_pixsel
cacq acq 0 5f

* Hold the integrator input at mid swing and read its current as a voltage
vint imir 0 0.25
hout out 0 vint 1

* Draw the signal current: IS rises by what this source takes from in
iis in 0 dc 0 ac 1

* Model the bolometers as noiseless resistors, pixel 0 selected
vbolo pix[0] bolo 0
rbolo bolo 0 {rb} noisy=0
ridle1 pix[1] 0 {rb} noisy=0
ridle2 pix[2] 0 {rb} noisy=0
ridle3 pix[3] 0 {rb} noisy=0
ridle4 pix[4] 0 {rb} noisy=0
ridle5 pix[5] 0 {rb} noisy=0
ridle6 pix[6] 0 {rb} noisy=0
ridle7 pix[7] 0 {rb} noisy=0
ridle8 pix[8] 0 {rb} noisy=0
ridle9 pix[9] 0 {rb} noisy=0
ridle10 pix[10] 0 {rb} noisy=0
ridle11 pix[11] 0 {rb} noisy=0
ridle12 pix[12] 0 {rb} noisy=0
ridle13 pix[13] 0 {rb} noisy=0
ridle14 pix[14] 0 {rb} noisy=0
ridle15 pix[15] 0 {rb} noisy=0

* Drive the hold from a source set in the control section from the IB and RB measured here.
* The hold node carries a sample whose kT/C is stated apart, so its source is noiseless.
vhold holdsrc 0 {ib_nominal * 200k + pedestal}
rhold holdsrc hold 1k noisy=0
vrb rbprobe 0 1
rrb rbprobe 0 {rb} noisy=0
vped pedprobe 0 {pedestal}

* Drive the controls through 1 kohm: OTA on, digitiser off, the corner's section, pixel 0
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

.control
set num_threads=1

* Remove the spectra of an earlier run, which the post script would otherwise read
shell rm -f noise_spectra.raw

* Find the 0 K point: first hold at IB x RB plus the pedestal, then trim the hold
* until IS is the pedestal over RB, as the search and the pedestal would leave it
op
let hold_v = -i(vib) / i(vrb) + v(pedprobe)
alter vhold dc = hold_v
op
let hold_v = v(holdsrc) + v(pedprobe) + (i(vib) - i(vbolo)) / -i(vrb)
alter vhold dc = hold_v
op
let hold_v = v(holdsrc) + v(pedprobe) + (i(vib) - i(vbolo)) / -i(vrb)
alter vhold dc = hold_v
op
let hold_v = v(holdsrc) + v(pedprobe) + (i(vib) - i(vbolo)) / -i(vrb)
alter vhold dc = hold_v
op

* Report the operating point
let is_amp = i(vbolo) - i(vib)
let ib_ua = i(vib) * 1e6
let is_na = is_amp * 1e9
let x_v = v(x)
let in_v = v(in)
echo "ib_ua = $&ib_ua"
echo "is_na = $&is_na"
echo "x_v = $&x_v"
echo "in_v = $&in_v"
let hold_v = v(holdsrc)
echo "hold_v = $&hold_v"

* Keep each device's own spectrum (the last argument of noise) for tools/noise_window.py,
* which refers them to IS, weights them by the window and adds them by block.
* Write no spectra when the 0 K point was missed, so that no figure is printed.
let is_error = abs(is_amp / (v(pedprobe) * -i(vrb)) - 1)
if is_error < 0.05
  noise v(out) iis dec 20 1 100meg 1
  setplot previous
  set filetype=ascii
  write noise_spectra.raw
else
  echo "0 K point missed: IS is off by more than 5 %"
end
.endc
.end

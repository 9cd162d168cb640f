* Rajir front end in the search, pixel 0 selected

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

* Front end in the search: OTA, replica and trip digitiser on, with an ammeter on IB
xota vdd 0 hold in vbn ota_en gate rajir_ota
xbdi vdd 0 in gate vbn acq_en x acq rajir_bdi
xib vdd 0 ibref ibsec[3] ibsec[2] ibsec[1] ibsec[0] ibout rajir_ibsrc
vib ibout in 0
xmirror vdd x imir vbpc rajir_mirror
vint imir 0 0.25
xpix vdd 0 sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8] sel[7] sel[6] sel[5] sel[4]
+ sel[3] sel[2] sel[1] sel[0] pix[15] pix[14] pix[13] pix[12] pix[11] pix[10] pix[9] pix[8]
+ pix[7] pix[6] pix[5] pix[4] pix[3] pix[2] pix[1] pix[0] in rajir_pixsel
cacq acq 0 10f
cwire in 0 40f

* Bolometers as resistors at the corner's RB, pixel 0 selected behind an ammeter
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

* Hold from the deck's source at hold_a; controls through 1 kohm
rhold hold_a hold 1k
vota ota_a 0 {vdd}
rota ota_a ota_en 1k
vacq acq_a 0 {vdd}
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

* Probe for the control section
vrb rb_probe 0 1
rrb rb_probe 0 {rb}

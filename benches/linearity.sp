* Rajir linearity: mirror, integrator and comparator over nine currents

* Supply and references
vdd vdd 0 {vdd}
iamp vdd iamp 200n
xbias vdd 0 iamp vbn vbpc rajir_bias

* Signal path
xmirror vdd x imir vbpc rajir_mirror
xint vdd 0 imir vint int_rst int_en rajir_integrator
xcmp vdd 0 vint ramp_conv vbn cmp_en cmp rajir_comparator
clogic cmp 0 10f

* IS drawn from x, 5 to 95 % of 180 nA, one point per 306 us
* The Norton resistor and capacitor stand for the injection drain.
.param period=306u
is x 0 pwl(0 9n
+ {1*period} 9n {1*period+1u} 29.25n {2*period} 29.25n {2*period+1u} 49.5n
+ {3*period} 49.5n {3*period+1u} 69.75n {4*period} 69.75n {4*period+1u} 90n
+ {5*period} 90n {5*period+1u} 110.25n {6*period} 110.25n {6*period+1u} 130.5n
+ {7*period} 130.5n {7*period+1u} 150.75n {8*period} 150.75n {8*period+1u} 171n)
rsource x 0 1g
csource x 0 20f

* Phases: 40 steps of reset, 160 of integration, 1024 of conversion
vrst rst_drive 0 pulse(0 {vdd} 0 2n 2n 10u {period})
rrst rst_drive int_rst 1k
ven en_drive 0 pulse(0 {vdd} 10u 2n 2n 40u {period})
ren en_drive int_en 1k
vcen cen_drive 0 pulse(0 {vdd} 50u 2n 2n 256u {period})
rcen cen_drive cmp_en 1k

* Conversion ramp, a DAC of the count behind 1 kohm and 1 pF
* A linear ramp less a sawtooth is the staircase, and both sources give the
* simulator a breakpoint at every step.
vlin lin 0 pulse(0 0.512 50u 256u 1n 0 {period})
vsaw saw 0 pulse(0 0.5m 50u 249n 1n 0 250n)
bdac dac 0 v='v(lin) - v(saw)*(v(lin) > 1e-9 ? 1 : 0)'
rdac dac ramp_conv 1k
cdac ramp_conv 0 1p

.control
set num_threads=1
save v(cmp_en) v(cmp) v(dac) v(vint)
tran 50n 2.754m

* Write the waveforms for tools/linearity.py
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(cmp_en) v(cmp) v(dac) v(vint)
.endc
.end

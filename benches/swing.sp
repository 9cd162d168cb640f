* Rajir linear swing: mirror and integrator at full scale until saturation

* Supply and references
vdd vdd 0 {vdd}
iamp vdd iamp 200n
xbias vdd 0 iamp vbn vbpc rajir_bias

* Mirror and integrator, with the comparator off as the load on vint
xmirror vdd x imir vbpc rajir_mirror
xint vdd 0 imir vint int_rst int_en rajir_integrator
xcmp vdd 0 vint ramp_conv vbn cmp_en cmp rajir_comparator
clogic cmp 0 10f
rramp ramp_conv 0 1k
cramp ramp_conv 0 1p
rcen cmp_en 0 1k

* Full-scale IS, 180 nA, drawn from x through a Norton source
is x 0 180n
rsource x 0 1g
csource x 0 20f

* Reset for 10 us, then integrate to the end
vrst rst_drive 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rrst rst_drive int_rst 1k
ven en_drive 0 pwl(0 0 10u 0 10.002u {vdd})
ren en_drive int_en 1k

.control
set num_threads=1
save v(int_en) v(vint)
tran 0.1u 210u 0 0.1u

* Write the waveform for tools/linear_swing.py
set wr_singlescale
set wr_vecnames
wrdata swing.txt v(int_en) v(vint)
.endc
.end

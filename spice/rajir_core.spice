* Rajir core, every leaf but the pixel switches

.subckt rajir_core vdd vss ibref iamp ibsec[3] ibsec[2] ibsec[1] ibsec[0] in ramp_bias ramp_conv
+ phi_b ota_en acq_en int_rst int_en cmp_en acq cmp

* References
xbias vdd vss iamp vbn vbpc rajir_bias
xibsrc vdd vss ibref ibsec[3] ibsec[2] ibsec[1] ibsec[0] in rajir_ibsrc

* Bias hold and injection loop
xhold vdd vss ramp_bias hold phi_b rajir_hold
xota vdd vss hold in vbn ota_en out rajir_ota
xbdi vdd vss in out vbn acq_en x acq rajir_bdi

* Signal path
xmirror vdd x imir vbpc rajir_mirror
xintegrator vdd vss imir vint int_rst int_en rajir_integrator
xcomparator vdd vss vint ramp_conv vbn cmp_en cmp rajir_comparator

.ends rajir_core

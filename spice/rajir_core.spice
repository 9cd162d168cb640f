* Rajir core, every leaf but the pixel switches

.subckt rajir_core vdd vss ibref iamp ibsec[3] ibsec[2] ibsec[1] ibsec[0] in ramp_bias ramp_conv
+ phi_b ota_en acq_en int_rst int_en cmp_en acq cmp

* References
xbias vdd vss iamp vbn vbpc rajir_bias
xibsrc vdd vss ibref ibsec[3] ibsec[2] ibsec[1] ibsec[0] in rajir_ibsrc

* Bias hold and injection loop
xhold vdd vss ramp_bias hold phi_b rajir_hold
xbdi vdd vss hold in x vbn ota_en acq_en acq rajir_bdi

* Signal path
xmirror vdd x imir vbpc rajir_mirror
xintegrator vdd vss imir vint int_rst int_en rajir_integrator
xcomparator vdd vss vint ramp_conv vbn cmp_en cmp rajir_comparator

* Estimated wire loads between leaves, 0.2 fF per um, until the core is drawn
cw_hold hold vss 3f
cw_in in vss 8f
cw_x x vss 6f
cw_imir imir vss 6f
cw_vint vint vss 4f
cw_vbn vbn vss 12f
cw_vbpc vbpc vss 4f
.ends rajir_core

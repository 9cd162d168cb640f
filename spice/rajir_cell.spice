* Rajir cell, the core and its sixteen pixel switches

.subckt rajir_cell vdd vss ibref iamp ibsec[3] ibsec[2] ibsec[1] ibsec[0] ramp_bias ramp_conv
+ phi_b ota_en acq_en int_rst int_en cmp_en acq cmp
+ sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8] sel[7] sel[6] sel[5] sel[4] sel[3] sel[2] sel[1] sel[0]
+ pix[15] pix[14] pix[13] pix[12] pix[11] pix[10] pix[9] pix[8] pix[7] pix[6] pix[5] pix[4] pix[3] pix[2] pix[1] pix[0]

xcore vdd vss ibref iamp ibsec[3] ibsec[2] ibsec[1] ibsec[0] in ramp_bias ramp_conv
+ phi_b ota_en acq_en int_rst int_en cmp_en acq cmp rajir_core
xpixsel vdd vss sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8] sel[7] sel[6] sel[5] sel[4] sel[3] sel[2] sel[1] sel[0]
+ pix[15] pix[14] pix[13] pix[12] pix[11] pix[10] pix[9] pix[8] pix[7] pix[6] pix[5] pix[4] pix[3] pix[2] pix[1] pix[0] in rajir_pixsel

* Estimated load of the pixel bus across the 4 x 4 group
cw_bus in vss 20f
.ends rajir_cell

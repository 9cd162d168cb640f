v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output mirror, 8:1} -500 -420 0 0 0.3 0.3 {}
T {Junction areas are left at 0, so the kit's subcircuits compute as/ad/ps/pd from w and ng.} -500 -390 0 0 0.2 0.2 {}
T {eight input units and one output unit, separate instances so that each draws its own mismatch} -500 -360 0 0 0.2 0.2 {}
T {units 2u/4u: weak inversion keeps x above 0.62 V at 200 nA and slow_cold, W/L 0.5 keeps them saturated at 15 nA and fast_hot; 8 um2 a unit keeps x's pole near 1 us at 5 nA} -500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MIN0 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -170 0 1 {name=l2 lab=na}
C {lab_pin.sym} -420 -200 0 0 {name=l3 lab=x}
C {lab_pin.sym} -380 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -200 0 0 {name=MIN1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -260 -170 0 1 {name=l6 lab=na}
C {lab_pin.sym} -300 -200 0 0 {name=l7 lab=x}
C {lab_pin.sym} -260 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 0 {name=MIN2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -140 -170 0 1 {name=l10 lab=na}
C {lab_pin.sym} -180 -200 0 0 {name=l11 lab=x}
C {lab_pin.sym} -140 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -200 0 0 {name=MIN3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -170 0 1 {name=l14 lab=na}
C {lab_pin.sym} -60 -200 0 0 {name=l15 lab=x}
C {lab_pin.sym} -20 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -200 0 0 {name=MIN4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 100 -170 0 1 {name=l18 lab=na}
C {lab_pin.sym} 60 -200 0 0 {name=l19 lab=x}
C {lab_pin.sym} 100 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MIN5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l22 lab=na}
C {lab_pin.sym} 180 -200 0 0 {name=l23 lab=x}
C {lab_pin.sym} 220 -200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=MIN6 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 340 -170 0 1 {name=l26 lab=na}
C {lab_pin.sym} 300 -200 0 0 {name=l27 lab=x}
C {lab_pin.sym} 340 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 0 {name=MIN7 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 460 -170 0 1 {name=l30 lab=na}
C {lab_pin.sym} 420 -200 0 0 {name=l31 lab=x}
C {lab_pin.sym} 460 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MOUT l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 -170 0 1 {name=l34 lab=nb}
C {lab_pin.sym} 680 -200 0 0 {name=l35 lab=x}
C {lab_pin.sym} 720 -200 0 1 {name=l36 lab=vdd}
T {cascodes at the same current density, so that na and nb match} -400 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -40 0 0 {name=MCIN l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -70 0 1 {name=l37 lab=na}
C {lab_pin.sym} -380 -10 0 1 {name=l38 lab=x}
C {lab_pin.sym} -420 -40 0 0 {name=l39 lab=vbpc}
C {lab_pin.sym} -380 -40 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -40 0 0 {name=MCOUT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l41 lab=nb}
C {lab_pin.sym} 720 -10 0 1 {name=l42 lab=imir}
C {lab_pin.sym} 680 -40 0 0 {name=l43 lab=vbpc}
C {lab_pin.sym} 720 -40 0 1 {name=l44 lab=vdd}
C {iopin.sym} -700 -420 0 0 {name=p51 lab=vdd}
C {iopin.sym} -700 -400 0 0 {name=p52 lab=x}
C {opin.sym} -700 -380 0 0 {name=p53 lab=imir}
C {ipin.sym} -700 -360 0 0 {name=p54 lab=vbpc}

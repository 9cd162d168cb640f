v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Direct injection: injection device and replica trip digitiser} -900 -900 0 0 0.35 0.35 {}
T {Junction areas are left at 0, so the kit's subcircuits compute as/ad/ps/pd from w and ng.} -900 -860 0 0 0.2 0.2 {}
C {iopin.sym} -900 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -780 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -760 0 0 {name=p3 lab=in}
C {iopin.sym} -900 -740 0 0 {name=p4 lab=x}
C {ipin.sym} -900 -720 0 0 {name=p5 lab=out}
C {ipin.sym} -900 -700 0 0 {name=p6 lab=vbn}
C {ipin.sym} -900 -680 0 0 {name=p7 lab=acq_en}
C {opin.sym} -900 -660 0 0 {name=p8 lab=acq}
T {Enable buffer, minimum size} -600 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -700 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -730 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -340 -700 0 0 {name=l18 lab=acq_en}
C {lab_pin.sym} -300 -670 0 1 {name=l19 lab=aqb}
C {lab_pin.sym} -300 -700 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -600 0 0 {name=MNA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -630 0 1 {name=l21 lab=aqb}
C {lab_pin.sym} -340 -600 0 0 {name=l22 lab=acq_en}
C {lab_pin.sym} -300 -570 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -300 -600 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -700 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -730 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -220 -700 0 0 {name=l26 lab=aqb}
C {lab_pin.sym} -180 -670 0 1 {name=l27 lab=aq}
C {lab_pin.sym} -180 -700 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -600 0 0 {name=MNA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=l29 lab=aq}
C {lab_pin.sym} -220 -600 0 0 {name=l30 lab=aqb}
C {lab_pin.sym} -180 -570 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -180 -600 0 1 {name=l32 lab=vss}
T {Injection NMOS 16u/1u: its low Vgs leaves the OTA room to drive it with M1 saturated, sf corner and 1.08 V included} 300 -420 0 0 0.25 0.25 {}
T {MIS opens the injection drain while acq_en is high, so the replica alone carries the loop.} 300 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 0 {name=MIS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -330 0 1 {name=l75 lab=x}
C {lab_pin.sym} 320 -300 0 0 {name=l76 lab=aq}
C {lab_pin.sym} 360 -270 0 1 {name=l77 lab=xi}
C {lab_pin.sym} 360 -300 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 0 {name=MI l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -210 0 1 {name=l79 lab=xi}
C {lab_pin.sym} 320 -180 0 0 {name=l80 lab=out}
C {lab_pin.sym} 360 -150 0 1 {name=l81 lab=in}
C {lab_pin.sym} 360 -180 0 1 {name=l82 lab=vss}
T {Replica trip: MR (4u/1u) trips at the current density the injection has in a slot.} 300 40 0 0 0.25 0.25 {}
T {The trip current and an equal sink on in come from two identical 0.5u/20u stacks on vbn,} 300 65 0 0 0.2 0.2 {}
T {so the replica current flowing into in is returned and the trip lands at IS = 0.} 300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l84 lab=aqb}
C {lab_pin.sym} 360 230 0 1 {name=l85 lab=ps}
C {lab_pin.sym} 360 200 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=MPA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l87 lab=ps}
C {lab_pin.sym} 440 300 0 0 {name=l88 lab=rd}
C {lab_pin.sym} 480 330 0 1 {name=l89 lab=rd}
C {lab_pin.sym} 480 300 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 300 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l91 lab=ps}
C {lab_pin.sym} 560 300 0 0 {name=l92 lab=rd}
C {lab_pin.sym} 600 330 0 1 {name=l93 lab=trip}
C {lab_pin.sym} 600 300 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 420 0 0 {name=MR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 390 0 1 {name=l95 lab=rd}
C {lab_pin.sym} 440 420 0 0 {name=l96 lab=out}
C {lab_pin.sym} 480 450 0 1 {name=l97 lab=in}
C {lab_pin.sym} 480 420 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 420 0 0 {name=MNT1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 390 0 1 {name=l99 lab=trip}
C {lab_pin.sym} 560 420 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 600 450 0 1 {name=l101 lab=t1}
C {lab_pin.sym} 600 420 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 520 0 0 {name=MNT2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l103 lab=t1}
C {lab_pin.sym} 560 520 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 600 550 0 1 {name=l105 lab=ts}
C {lab_pin.sym} 600 520 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 620 0 0 {name=MNTS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 590 0 1 {name=l107 lab=ts}
C {lab_pin.sym} 560 620 0 0 {name=l108 lab=aq}
C {lab_pin.sym} 600 650 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 600 620 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 420 0 0 {name=MNS1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 390 0 1 {name=l111 lab=in}
C {lab_pin.sym} 740 420 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 780 450 0 1 {name=l113 lab=s1}
C {lab_pin.sym} 780 420 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 520 0 0 {name=MNS2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 490 0 1 {name=l115 lab=s1}
C {lab_pin.sym} 740 520 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 780 550 0 1 {name=l117 lab=ss}
C {lab_pin.sym} 780 520 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 620 0 0 {name=MNSS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 590 0 1 {name=l119 lab=ss}
C {lab_pin.sym} 740 620 0 0 {name=l120 lab=aq}
C {lab_pin.sym} 780 650 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 780 620 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 620 0 0 {name=MNTP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 590 0 1 {name=l123 lab=trip}
C {lab_pin.sym} 440 620 0 0 {name=l124 lab=aqb}
C {lab_pin.sym} 480 650 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 480 620 0 1 {name=l126 lab=vss}
T {holds trip low when off} 300 680 0 0 0.2 0.2 {}
T {Reader: a high-threshold inverter (0.6u/0.13u over 0.15u/1u) shortens the trip swing} 900 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 300 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 270 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l128 lab=trip}
C {lab_pin.sym} 960 330 0 1 {name=l129 lab=acqb}
C {lab_pin.sym} 960 300 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=MNR l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 370 0 1 {name=l131 lab=acqb}
C {lab_pin.sym} 920 400 0 0 {name=l132 lab=trip}
C {lab_pin.sym} 960 430 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 960 400 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 300 0 0 {name=MPQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 270 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1040 300 0 0 {name=l136 lab=acqb}
C {lab_pin.sym} 1080 330 0 1 {name=l137 lab=acq}
C {lab_pin.sym} 1080 300 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 400 0 0 {name=MNQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 370 0 1 {name=l139 lab=acq}
C {lab_pin.sym} 1040 400 0 0 {name=l140 lab=acqb}
C {lab_pin.sym} 1080 430 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1080 400 0 1 {name=l142 lab=vss}

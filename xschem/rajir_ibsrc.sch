v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IB source} -900 -760 0 0 0.3 0.3 {}
T {Junction areas are left at 0, so the kit's subcircuits compute as/ad/ps/pd from w and ng.} -900 -730 0 0 0.2 0.2 {}
T {reference leg, always on: 0.25 V on rppd at 2 uA, rppd for its low flicker and spread} -900 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 -600 0 0 {name=RREF w=0.5e-6 l=39.895e-6 model=rppd body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} -800 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -800 -570 0 1 {name=l2 lab=tref}
T {replica of the section switch, width scaled to 1/R} -900 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -480 0 0 {name=MSWREF l=0.13u w=3.53u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -510 0 1 {name=l3 lab=tref}
C {lab_pin.sym} -800 -450 0 1 {name=l4 lab=sref}
C {lab_pin.sym} -840 -480 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -800 -480 0 1 {name=l6 lab=vdd}
T {80 um2 for flicker, as much as the left column leaves beside MPLEG} -900 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -360 0 0 {name=MPREF l=2.2u w=36.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -390 0 1 {name=l7 lab=sref}
C {lab_pin.sym} -800 -330 0 1 {name=l8 lab=dref}
C {lab_pin.sym} -840 -360 0 0 {name=l9 lab=vg}
C {lab_pin.sym} -800 -360 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -260 0 0 {name=MCREF l=0.5u w=18.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -290 0 1 {name=l11 lab=dref}
C {lab_pin.sym} -800 -230 0 1 {name=l12 lab=vg}
C {lab_pin.sym} -840 -260 0 0 {name=l13 lab=ibref}
C {lab_pin.sym} -800 -260 0 1 {name=l14 lab=vdd}
T {0.13 V across RC at 2 uA: about 0.1 V of drain headroom for MPREF and MPLEG at every corner} -900 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -800 -140 0 0 {name=RC w=0.5e-6 l=6.84e-6 model=rhigh body=vss spiceprefix=X b=2 m=1}
C {lab_pin.sym} -800 -170 0 1 {name=l15 lab=vg}
C {lab_pin.sym} -800 -110 0 1 {name=l16 lab=ibref}
T {decoupling to vdd, kept small on vg for settling} -700 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -640 -600 0 0 {name=CVG model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 -630 0 1 {name=l17 lab=vg}
C {lab_pin.sym} -640 -570 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -640 -480 0 0 {name=CIBREF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 -510 0 1 {name=l19 lab=ibref}
C {lab_pin.sym} -640 -450 0 1 {name=l20 lab=vdd}
T {string tapped for each section, trimmed for the Vsg of MPLEG at each IB} -480 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -420 -680 0 0 {name=RS3 w=0.5e-6 l=35.46e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} -420 -710 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -420 -650 0 1 {name=l22 lab=tap3}
C {sg13g2_pr/rppd.sym} -420 -580 0 0 {name=RS2 w=0.5e-6 l=23.01e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} -420 -610 0 1 {name=l23 lab=tap3}
C {lab_pin.sym} -420 -550 0 1 {name=l24 lab=tap2}
C {sg13g2_pr/rppd.sym} -420 -480 0 0 {name=RS1 w=0.5e-6 l=40.01e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} -420 -510 0 1 {name=l25 lab=tap2}
C {lab_pin.sym} -420 -450 0 1 {name=l26 lab=tap1}
C {sg13g2_pr/rppd.sym} -420 -380 0 0 {name=RS0 w=0.5e-6 l=36.495e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} -420 -410 0 1 {name=l27 lab=tap1}
C {lab_pin.sym} -420 -350 0 1 {name=l28 lab=tap0}
T {section switches, widths scaled to 1/R so that Ron is the same share of every tap} -300 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -680 0 0 {name=MSW0 l=0.13u w=1.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -710 0 1 {name=l29 lab=tap0}
C {lab_pin.sym} -240 -650 0 1 {name=l30 lab=sleg}
C {lab_pin.sym} -280 -680 0 0 {name=l31 lab=enb0}
C {lab_pin.sym} -240 -680 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -680 0 0 {name=MSW1 l=0.13u w=1.98u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -710 0 1 {name=l33 lab=tap1}
C {lab_pin.sym} -120 -650 0 1 {name=l34 lab=sleg}
C {lab_pin.sym} -160 -680 0 0 {name=l35 lab=enb1}
C {lab_pin.sym} -120 -680 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -680 0 0 {name=MSW2 l=0.13u w=3.15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -710 0 1 {name=l37 lab=tap2}
C {lab_pin.sym} 0 -650 0 1 {name=l38 lab=sleg}
C {lab_pin.sym} -40 -680 0 0 {name=l39 lab=enb2}
C {lab_pin.sym} 0 -680 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -680 0 0 {name=MSW3 l=0.13u w=4.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -710 0 1 {name=l41 lab=tap3}
C {lab_pin.sym} 120 -650 0 1 {name=l42 lab=sleg}
C {lab_pin.sym} 80 -680 0 0 {name=l43 lab=enb3}
C {lab_pin.sym} 120 -680 0 1 {name=l44 lab=vdd}
T {one leg device for all sections: 107 um2 for flicker, W/L 0.75 times MPREF's to centre its current density on the four sections} 260 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -680 0 0 {name=MPLEG l=2.95u w=36.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -710 0 1 {name=l45 lab=sleg}
C {lab_pin.sym} 320 -650 0 1 {name=l46 lab=dleg}
C {lab_pin.sym} 280 -680 0 0 {name=l47 lab=vg}
C {lab_pin.sym} 320 -680 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -580 0 0 {name=MCLEG l=0.5u w=18.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -610 0 1 {name=l49 lab=dleg}
C {lab_pin.sym} 320 -550 0 1 {name=l50 lab=in}
C {lab_pin.sym} 280 -580 0 0 {name=l51 lab=gc}
C {lab_pin.sym} 320 -580 0 1 {name=l52 lab=vdd}
T {cascode gate to ibref when a section is on, to sref when off: the small swing keeps the kick on ibref low} 260 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=MPASS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l53 lab=gc}
C {lab_pin.sym} 320 -420 0 1 {name=l54 lab=ibref}
C {lab_pin.sym} 280 -450 0 0 {name=l55 lab=on}
C {lab_pin.sym} 320 -450 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -450 0 0 {name=MPULL l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -480 0 1 {name=l57 lab=sref}
C {lab_pin.sym} 440 -420 0 1 {name=l58 lab=gc}
C {lab_pin.sym} 400 -450 0 0 {name=l59 lab=on}
C {lab_pin.sym} 440 -450 0 1 {name=l60 lab=vdd}
T {holds sleg at sref while off, so the leg turns on without kicking vg} 560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=MKEEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l61 lab=sref}
C {lab_pin.sym} 620 -420 0 1 {name=l62 lab=sleg}
C {lab_pin.sym} 580 -450 0 0 {name=l63 lab=on}
C {lab_pin.sym} 620 -450 0 1 {name=l64 lab=vdd}
T {input buffers, minimum size since they drive only gates} -300 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -280 0 0 {name=MBP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -310 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -240 -250 0 1 {name=l66 lab=enb0}
C {lab_pin.sym} -280 -280 0 0 {name=l67 lab=ibsec[0]}
C {lab_pin.sym} -240 -280 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -180 0 0 {name=MBN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 -210 0 1 {name=l69 lab=enb0}
C {lab_pin.sym} -240 -150 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -280 -180 0 0 {name=l71 lab=ibsec[0]}
C {lab_pin.sym} -240 -180 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -280 0 0 {name=MEP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -310 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -120 -250 0 1 {name=l74 lab=en0}
C {lab_pin.sym} -160 -280 0 0 {name=l75 lab=enb0}
C {lab_pin.sym} -120 -280 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -180 0 0 {name=MEN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -210 0 1 {name=l77 lab=en0}
C {lab_pin.sym} -120 -150 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -160 -180 0 0 {name=l79 lab=enb0}
C {lab_pin.sym} -120 -180 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -280 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -310 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 0 -250 0 1 {name=l82 lab=enb1}
C {lab_pin.sym} -40 -280 0 0 {name=l83 lab=ibsec[1]}
C {lab_pin.sym} 0 -280 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -180 0 0 {name=MBN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -210 0 1 {name=l85 lab=enb1}
C {lab_pin.sym} 0 -150 0 1 {name=l86 lab=vss}
C {lab_pin.sym} -40 -180 0 0 {name=l87 lab=ibsec[1]}
C {lab_pin.sym} 0 -180 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MEP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -310 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 120 -250 0 1 {name=l90 lab=en1}
C {lab_pin.sym} 80 -280 0 0 {name=l91 lab=enb1}
C {lab_pin.sym} 120 -280 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=MEN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l93 lab=en1}
C {lab_pin.sym} 120 -150 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 80 -180 0 0 {name=l95 lab=enb1}
C {lab_pin.sym} 120 -180 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -280 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -310 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 240 -250 0 1 {name=l98 lab=enb2}
C {lab_pin.sym} 200 -280 0 0 {name=l99 lab=ibsec[2]}
C {lab_pin.sym} 240 -280 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -180 0 0 {name=MBN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -210 0 1 {name=l101 lab=enb2}
C {lab_pin.sym} 240 -150 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 200 -180 0 0 {name=l103 lab=ibsec[2]}
C {lab_pin.sym} 240 -180 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -280 0 0 {name=MEP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -310 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 360 -250 0 1 {name=l106 lab=en2}
C {lab_pin.sym} 320 -280 0 0 {name=l107 lab=enb2}
C {lab_pin.sym} 360 -280 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 0 {name=MEN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -210 0 1 {name=l109 lab=en2}
C {lab_pin.sym} 360 -150 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 320 -180 0 0 {name=l111 lab=enb2}
C {lab_pin.sym} 360 -180 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -280 0 0 {name=MBP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -310 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 480 -250 0 1 {name=l114 lab=enb3}
C {lab_pin.sym} 440 -280 0 0 {name=l115 lab=ibsec[3]}
C {lab_pin.sym} 480 -280 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -180 0 0 {name=MBN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -210 0 1 {name=l117 lab=enb3}
C {lab_pin.sym} 480 -150 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 440 -180 0 0 {name=l119 lab=ibsec[3]}
C {lab_pin.sym} 480 -180 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -280 0 0 {name=MEP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -310 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 600 -250 0 1 {name=l122 lab=en3}
C {lab_pin.sym} 560 -280 0 0 {name=l123 lab=enb3}
C {lab_pin.sym} 600 -280 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -180 0 0 {name=MEN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -210 0 1 {name=l125 lab=en3}
C {lab_pin.sym} 600 -150 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 560 -180 0 0 {name=l127 lab=enb3}
C {lab_pin.sym} 600 -180 0 1 {name=l128 lab=vss}
T {any section on, minimum size} -300 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -20 0 0 {name=MNORP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -50 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -240 10 0 1 {name=l130 lab=nor1}
C {lab_pin.sym} -280 -20 0 0 {name=l131 lab=en0}
C {lab_pin.sym} -240 -20 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 80 0 0 {name=MNORN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 50 0 1 {name=l133 lab=off}
C {lab_pin.sym} -240 110 0 1 {name=l134 lab=vss}
C {lab_pin.sym} -280 80 0 0 {name=l135 lab=en0}
C {lab_pin.sym} -240 80 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -20 0 0 {name=MNORP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -50 0 1 {name=l137 lab=nor1}
C {lab_pin.sym} -120 10 0 1 {name=l138 lab=nor2}
C {lab_pin.sym} -160 -20 0 0 {name=l139 lab=en1}
C {lab_pin.sym} -120 -20 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 80 0 0 {name=MNORN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 50 0 1 {name=l141 lab=off}
C {lab_pin.sym} -120 110 0 1 {name=l142 lab=vss}
C {lab_pin.sym} -160 80 0 0 {name=l143 lab=en1}
C {lab_pin.sym} -120 80 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -20 0 0 {name=MNORP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -50 0 1 {name=l145 lab=nor2}
C {lab_pin.sym} 0 10 0 1 {name=l146 lab=nor3}
C {lab_pin.sym} -40 -20 0 0 {name=l147 lab=en2}
C {lab_pin.sym} 0 -20 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 80 0 0 {name=MNORN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 50 0 1 {name=l149 lab=off}
C {lab_pin.sym} 0 110 0 1 {name=l150 lab=vss}
C {lab_pin.sym} -40 80 0 0 {name=l151 lab=en2}
C {lab_pin.sym} 0 80 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -20 0 0 {name=MNORP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -50 0 1 {name=l153 lab=nor3}
C {lab_pin.sym} 120 10 0 1 {name=l154 lab=off}
C {lab_pin.sym} 80 -20 0 0 {name=l155 lab=en3}
C {lab_pin.sym} 120 -20 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MNORN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l157 lab=off}
C {lab_pin.sym} 120 110 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 80 80 0 0 {name=l159 lab=en3}
C {lab_pin.sym} 120 80 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -20 0 0 {name=MONP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -50 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 280 10 0 1 {name=l162 lab=on}
C {lab_pin.sym} 240 -20 0 0 {name=l163 lab=off}
C {lab_pin.sym} 280 -20 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 80 0 0 {name=MONN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 50 0 1 {name=l165 lab=on}
C {lab_pin.sym} 280 110 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 240 80 0 0 {name=l167 lab=off}
C {lab_pin.sym} 280 80 0 1 {name=l168 lab=vss}
C {iopin.sym} -1100 -760 0 0 {name=p179 lab=vdd}
C {iopin.sym} -1100 -740 0 0 {name=p180 lab=vss}
C {iopin.sym} -1100 -720 0 0 {name=p181 lab=ibref}
C {ipin.sym} -1100 -700 0 0 {name=p182 lab=ibsec[3:0]}
C {iopin.sym} -1100 -680 0 0 {name=p183 lab=in}

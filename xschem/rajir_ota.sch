v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback OTA: five transistors, PMOS pair} -900 -900 0 0 0.35 0.35 {}
T {Junction areas are left at 0, so the kit's subcircuits compute as/ad/ps/pd from w and ng.} -900 -860 0 0 0.2 0.2 {}
C {iopin.sym} -900 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -780 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -760 0 0 {name=p3 lab=hold}
C {ipin.sym} -900 -740 0 0 {name=p4 lab=in}
C {opin.sym} -900 -720 0 0 {name=p5 lab=out}
C {ipin.sym} -900 -700 0 0 {name=p6 lab=vbn}
C {ipin.sym} -900 -680 0 0 {name=p7 lab=ota_en}
T {Enable buffer, minimum size} -600 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -700 0 0 {name=MPE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -580 -700 0 0 {name=l2 lab=ota_en}
C {lab_pin.sym} -540 -670 0 1 {name=l3 lab=enb}
C {lab_pin.sym} -540 -700 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -600 0 0 {name=MNE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -630 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -580 -600 0 0 {name=l6 lab=ota_en}
C {lab_pin.sym} -540 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -540 -600 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -700 0 0 {name=MPE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -730 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -460 -700 0 0 {name=l10 lab=enb}
C {lab_pin.sym} -420 -670 0 1 {name=l11 lab=en}
C {lab_pin.sym} -420 -700 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -600 0 0 {name=MNE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -630 0 1 {name=l13 lab=en}
C {lab_pin.sym} -460 -600 0 0 {name=l14 lab=enb}
C {lab_pin.sym} -420 -570 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -420 -600 0 1 {name=l16 lab=vss}
T {Tail bias: a unit from vbn (1u/2u, 100 nA) into a PMOS diode, mirrored 1:1 to the tail.} -900 -420 0 0 0.25 0.25 {}
T {en low opens MNBS and pulls pb to vdd, so the tail is off.} -900 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -200 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 -230 0 1 {name=l33 lab=pb}
C {lab_pin.sym} -880 -200 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} -840 -170 0 1 {name=l35 lab=nb}
C {lab_pin.sym} -840 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -100 0 0 {name=MNBS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 -130 0 1 {name=l37 lab=nb}
C {lab_pin.sym} -880 -100 0 0 {name=l38 lab=en}
C {lab_pin.sym} -840 -70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -840 -100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -300 0 0 {name=MPB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -760 -300 0 0 {name=l42 lab=pb}
C {lab_pin.sym} -720 -270 0 1 {name=l43 lab=pb}
C {lab_pin.sym} -720 -300 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -300 0 0 {name=MPBU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -640 -300 0 0 {name=l46 lab=en}
C {lab_pin.sym} -600 -270 0 1 {name=l47 lab=pb}
C {lab_pin.sym} -600 -300 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=MPT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -520 -300 0 0 {name=l50 lab=pb}
C {lab_pin.sym} -480 -270 0 1 {name=l51 lab=tail}
C {lab_pin.sym} -480 -300 0 1 {name=l52 lab=vdd}
T {Input pair 1u/1u, bodies on the tail: its tunnelling into hold (under 0.5 pA at fast_hot) keeps} -380 -420 0 0 0.25 0.25 {}
T {the held-bias error within 1 mV with the larger CB, and 1 um of length keeps M1 saturated at fast_hot. M1 drives out.} -380 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -250 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -280 0 1 {name=l53 lab=tail}
C {lab_pin.sym} -360 -250 0 0 {name=l54 lab=in}
C {lab_pin.sym} -320 -220 0 1 {name=l55 lab=out}
C {lab_pin.sym} -320 -250 0 1 {name=l56 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l57 lab=tail}
C {lab_pin.sym} -220 -250 0 0 {name=l58 lab=hold}
C {lab_pin.sym} -180 -220 0 1 {name=l59 lab=d2}
C {lab_pin.sym} -180 -250 0 1 {name=l60 lab=tail}
T {Load 0.2u/8u in strong inversion: highest output resistance the NMOS allows} -380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -120 0 0 {name=M3 l=8u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l61 lab=d2}
C {lab_pin.sym} -220 -120 0 0 {name=l62 lab=d2}
C {lab_pin.sym} -180 -90 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -180 -120 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -120 0 0 {name=M4 l=8u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -150 0 1 {name=l65 lab=out}
C {lab_pin.sym} -360 -120 0 0 {name=l66 lab=d2}
C {lab_pin.sym} -320 -90 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -320 -120 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -120 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -150 0 1 {name=l69 lab=out}
C {lab_pin.sym} -80 -120 0 0 {name=l70 lab=enb}
C {lab_pin.sym} -40 -90 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -40 -120 0 1 {name=l72 lab=vss}
T {pulls out to vss when off} -40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 -120 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 80 -150 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 80 -90 0 1 {name=l74 lab=out}
T {0.15 pF: about 78 deg of phase margin in the worst loop case. Top plate on vss, so the TopMetal1 beside the CB plates shields hold from out} 100 -170 0 0 0.2 0.2 {}

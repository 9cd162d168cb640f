v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage comparator with PMOS input, enable and output inverter} -600 -700 0 0 0.3 0.3 {}
T {Junction areas are left at 0, so the kit's subcircuits compute as/ad/ps/pd from w and ng.} -600 -670 0 0 0.2 0.2 {}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=vint}
C {ipin.sym} -900 -500 0 0 {name=p4 lab=ramp_conv}
C {ipin.sym} -900 -480 0 0 {name=p5 lab=vbn}
C {ipin.sym} -900 -460 0 0 {name=p6 lab=cmp_en}
C {opin.sym} -900 -440 0 0 {name=p7 lab=cmp}
T {Minimum inverters buffer} -600 -540 0 0 0.2 0.2 {}
T {cmp_en.} -600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -440 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -470 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -580 -440 0 0 {name=l2 lab=cmp_en}
C {lab_pin.sym} -540 -410 0 1 {name=l3 lab=enb}
C {lab_pin.sym} -540 -440 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -340 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -370 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -580 -340 0 0 {name=l6 lab=cmp_en}
C {lab_pin.sym} -540 -310 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -540 -340 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -440 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -470 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -420 -440 0 0 {name=l10 lab=enb}
C {lab_pin.sym} -380 -410 0 1 {name=l11 lab=en}
C {lab_pin.sym} -380 -440 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -340 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 1 {name=l13 lab=en}
C {lab_pin.sym} -420 -340 0 0 {name=l14 lab=enb}
C {lab_pin.sym} -380 -310 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 -340 0 1 {name=l16 lab=vss}
T {Bias: MNB copies the 1u/2u vbn unit (100 nA) into the PMOS} -240 -560 0 0 0.2 0.2 {}
T {diode MPB. Off, MNE opens and MPU pulls pb to vdd, which} -240 -540 0 0 0.2 0.2 {}
T {turns every PMOS source off.} -240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -440 0 0 {name=MPB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -220 -440 0 0 {name=l18 lab=pb}
C {lab_pin.sym} -180 -410 0 1 {name=l19 lab=pb}
C {lab_pin.sym} -180 -440 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -440 0 0 {name=MPU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -470 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -60 -440 0 0 {name=l22 lab=en}
C {lab_pin.sym} -20 -410 0 1 {name=l23 lab=pb}
C {lab_pin.sym} -20 -440 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -340 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -370 0 1 {name=l25 lab=pb}
C {lab_pin.sym} -220 -340 0 0 {name=l26 lab=en}
C {lab_pin.sym} -180 -310 0 1 {name=l27 lab=nb}
C {lab_pin.sym} -180 -340 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -260 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -290 0 1 {name=l29 lab=nb}
C {lab_pin.sym} -220 -260 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} -180 -230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -180 -260 0 1 {name=l32 lab=vss}
T {First stage: 400 nA tail. The pair runs in weak inversion} -600 -220 0 0 0.2 0.2 {}
T {with its body at vdd, which lifts the tail far enough above} -600 -200 0 0 0.2 0.2 {}
T {the 4u/2u loads to keep the pair saturated with vint at 0. 4} -600 -180 0 0 0.2 0.2 {}
T {um2 of gate keeps tunnelling into CINT to a few pA. The pair's} -600 -160 0 0 0.2 0.2 {}
T {and loads' areas set the offset, the current the decision time.} -600 -140 0 0 0.2 0.2 {}
T {ramp_conv is on (+), so cmp rises when the ramp passes vint.} -600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -60 0 0 {name=MPT l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -90 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -420 -60 0 0 {name=l34 lab=pb}
C {lab_pin.sym} -380 -30 0 1 {name=l35 lab=tail}
C {lab_pin.sym} -380 -60 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 40 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 10 0 1 {name=l37 lab=tail}
C {lab_pin.sym} -540 40 0 0 {name=l38 lab=ramp_conv}
C {lab_pin.sym} -500 70 0 1 {name=l39 lab=d1}
C {lab_pin.sym} -500 40 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 40 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 10 0 1 {name=l41 lab=tail}
C {lab_pin.sym} -300 40 0 0 {name=l42 lab=vint}
C {lab_pin.sym} -260 70 0 1 {name=l43 lab=o1}
C {lab_pin.sym} -260 40 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 160 0 0 {name=MN3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 130 0 1 {name=l45 lab=d1}
C {lab_pin.sym} -540 160 0 0 {name=l46 lab=d1}
C {lab_pin.sym} -500 190 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -500 160 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 160 0 0 {name=MN4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 130 0 1 {name=l49 lab=o1}
C {lab_pin.sym} -300 160 0 0 {name=l50 lab=d1}
C {lab_pin.sym} -260 190 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -260 160 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 160 0 0 {name=MNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 130 0 1 {name=l53 lab=o1}
C {lab_pin.sym} -140 160 0 0 {name=l54 lab=enb}
C {lab_pin.sym} -100 190 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -100 160 0 1 {name=l56 lab=vss}
T {Second stage: MN5 matches the loads and MP6} 40 -200 0 0 0.2 0.2 {}
T {twice the diode, so both carry 200 nA at balance} 40 -180 0 0 0.2 0.2 {}
T {and the systematic offset stays small. MPO} 40 -160 0 0 0.2 0.2 {}
T {holds o2 high while off, so cmp is low.} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -60 0 0 {name=MP6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -90 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 60 -60 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 100 -30 0 1 {name=l59 lab=o2}
C {lab_pin.sym} 100 -60 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l62 lab=en}
C {lab_pin.sym} 260 -30 0 1 {name=l63 lab=o2}
C {lab_pin.sym} 260 -60 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 160 0 0 {name=MN5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 130 0 1 {name=l65 lab=o2}
C {lab_pin.sym} 60 160 0 0 {name=l66 lab=o1}
C {lab_pin.sym} 100 190 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 100 160 0 1 {name=l68 lab=vss}
T {Output inverter drives} 420 -160 0 0 0.2 0.2 {}
T {about 10 fF of logic.} 420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -60 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -90 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 440 -60 0 0 {name=l70 lab=o2}
C {lab_pin.sym} 480 -30 0 1 {name=l71 lab=cmp}
C {lab_pin.sym} 480 -60 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l73 lab=cmp}
C {lab_pin.sym} 440 60 0 0 {name=l74 lab=o2}
C {lab_pin.sym} 480 90 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 480 60 0 1 {name=l76 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Buffered direct injection: OTA, injection and replica trip} -900 -900 0 0 0.35 0.35 {}
T {Junction areas are left at 0, so the kit's subcircuits compute as/ad/ps/pd from w and ng.} -900 -860 0 0 0.2 0.2 {}
C {iopin.sym} -900 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -780 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -760 0 0 {name=p3 lab=hold}
C {iopin.sym} -900 -740 0 0 {name=p4 lab=in}
C {iopin.sym} -900 -720 0 0 {name=p5 lab=x}
C {ipin.sym} -900 -700 0 0 {name=p6 lab=vbn}
C {ipin.sym} -900 -680 0 0 {name=p7 lab=ota_en}
C {ipin.sym} -900 -660 0 0 {name=p8 lab=acq_en}
C {opin.sym} -900 -640 0 0 {name=p9 lab=acq}
T {Control buffers, minimum size} -600 -800 0 0 0.25 0.25 {}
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
T {Input pair 0.3u/0.5u, bodies on the tail: M2 puts under 0.17 pA of tunnelling into hold} -380 -420 0 0 0.25 0.25 {}
T {at fast_hot, and a larger pair breaks the 0.26 pA line (front-end design note). M1 drives out.} -380 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -250 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -280 0 1 {name=l53 lab=tail}
C {lab_pin.sym} -360 -250 0 0 {name=l54 lab=in}
C {lab_pin.sym} -320 -220 0 1 {name=l55 lab=out}
C {lab_pin.sym} -320 -250 0 1 {name=l56 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=M2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {lab_pin.sym} 80 -150 0 1 {name=l73 lab=out}
C {lab_pin.sym} 80 -90 0 1 {name=l74 lab=vss}
T {0.15 pF: about 78 deg of phase margin in the worst loop case} 100 -170 0 0 0.2 0.2 {}
T {Injection NMOS 4u/1u: 0.32 V of Vgs at 150 nA, slow_cold, with body effect} 300 -420 0 0 0.25 0.25 {}
T {MIS opens the injection drain while acq_en is high, so the replica alone carries the loop.} 300 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 0 {name=MIS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -330 0 1 {name=l75 lab=x}
C {lab_pin.sym} 320 -300 0 0 {name=l76 lab=aq}
C {lab_pin.sym} 360 -270 0 1 {name=l77 lab=xi}
C {lab_pin.sym} 360 -300 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 0 {name=MI l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -210 0 1 {name=l79 lab=xi}
C {lab_pin.sym} 320 -180 0 0 {name=l80 lab=out}
C {lab_pin.sym} 360 -150 0 1 {name=l81 lab=in}
C {lab_pin.sym} 360 -180 0 1 {name=l82 lab=vss}
T {Replica trip: MR (1u/1u) trips at the current density the injection has in a slot.} 300 40 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 460 420 0 0 {name=MR l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {estimated wire load} -900 200 0 0 0.25 0.25 {}
C {capa.sym} -880 300 0 0 {name=Cw_out m=1 value=6f spiceprefix=none}
C {lab_pin.sym} -880 270 0 1 {name=l143 lab=out}
C {lab_pin.sym} -880 330 0 1 {name=l144 lab=vss}
C {capa.sym} -780 300 0 0 {name=Cw_d2 m=1 value=2f spiceprefix=none}
C {lab_pin.sym} -780 270 0 1 {name=l145 lab=d2}
C {lab_pin.sym} -780 330 0 1 {name=l146 lab=vss}
C {capa.sym} -680 300 0 0 {name=Cw_tail m=1 value=2f spiceprefix=none}
C {lab_pin.sym} -680 270 0 1 {name=l147 lab=tail}
C {lab_pin.sym} -680 330 0 1 {name=l148 lab=vss}
C {capa.sym} -580 300 0 0 {name=Cw_xi m=1 value=2f spiceprefix=none}
C {lab_pin.sym} -580 270 0 1 {name=l149 lab=xi}
C {lab_pin.sym} -580 330 0 1 {name=l150 lab=vss}
C {capa.sym} -480 300 0 0 {name=Cw_rd m=1 value=2f spiceprefix=none}
C {lab_pin.sym} -480 270 0 1 {name=l151 lab=rd}
C {lab_pin.sym} -480 330 0 1 {name=l152 lab=vss}
C {capa.sym} -380 300 0 0 {name=Cw_trip m=1 value=2f spiceprefix=none}
C {lab_pin.sym} -380 270 0 1 {name=l153 lab=trip}
C {lab_pin.sym} -380 330 0 1 {name=l154 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias hold: CB behind an NMOS switch with a half-size dummy} -900 -900 0 0 0.35 0.35 {}
T {Junction areas are left at 0, so the kit's subcircuits compute as/ad/ps/pd from w and ng.} -900 -860 0 0 0.2 0.2 {}
C {iopin.sym} -900 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -780 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -760 0 0 {name=p3 lab=ramp_bias}
C {iopin.sym} -900 -740 0 0 {name=p4 lab=hold}
C {ipin.sym} -900 -720 0 0 {name=p5 lab=phi_b}
T {Phase driver: phn, ph for the switch, then dgu one gate later, so the dummy} -600 -800 0 0 0.25 0.25 {}
T {turns on only after the switch has opened} -600 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -680 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -710 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -580 -680 0 0 {name=l2 lab=phi_b}
C {lab_pin.sym} -540 -650 0 1 {name=l3 lab=phn}
C {lab_pin.sym} -540 -680 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -580 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -610 0 1 {name=l5 lab=phn}
C {lab_pin.sym} -580 -580 0 0 {name=l6 lab=phi_b}
C {lab_pin.sym} -540 -550 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -540 -580 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -680 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -710 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -460 -680 0 0 {name=l10 lab=phn}
C {lab_pin.sym} -420 -650 0 1 {name=l11 lab=ph}
C {lab_pin.sym} -420 -680 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -580 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -610 0 1 {name=l13 lab=ph}
C {lab_pin.sym} -460 -580 0 0 {name=l14 lab=phn}
C {lab_pin.sym} -420 -550 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -420 -580 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -680 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -710 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -340 -680 0 0 {name=l18 lab=ph}
C {lab_pin.sym} -300 -650 0 1 {name=l19 lab=dgu}
C {lab_pin.sym} -300 -680 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -580 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -610 0 1 {name=l21 lab=dgu}
C {lab_pin.sym} -340 -580 0 0 {name=l22 lab=ph}
C {lab_pin.sym} -300 -550 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -300 -580 0 1 {name=l24 lab=vss}
T {Dummy drive: three stacked NMOS followers lift dg to a reduced level.} -900 -380 0 0 0.25 0.25 {}
T {MDL, 10u wide, leaks enough to hold that level about 0.36 V below vdd at fast_hot, which keeps the dummy's tunnelling near 0.4 pA.} -900 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -250 0 0 {name=MDU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 -280 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -880 -250 0 0 {name=l26 lab=dgu}
C {lab_pin.sym} -840 -220 0 1 {name=l27 lab=du1}
C {lab_pin.sym} -840 -250 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -150 0 0 {name=MDU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 -180 0 1 {name=l29 lab=du1}
C {lab_pin.sym} -880 -150 0 0 {name=l30 lab=dgu}
C {lab_pin.sym} -840 -120 0 1 {name=l31 lab=du2}
C {lab_pin.sym} -840 -150 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -50 0 0 {name=MDU3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 -80 0 1 {name=l33 lab=du2}
C {lab_pin.sym} -880 -50 0 0 {name=l34 lab=dgu}
C {lab_pin.sym} -840 -20 0 1 {name=l35 lab=dg}
C {lab_pin.sym} -840 -50 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -50 0 0 {name=MDL l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -80 0 1 {name=l37 lab=dg}
C {lab_pin.sym} -720 -50 0 0 {name=l38 lab=ph}
C {lab_pin.sym} -680 -20 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -680 -50 0 1 {name=l40 lab=vss}
T {Switch 0.6u/0.13u: minimum length leaks least here (reverse short-channel effect), and the} -400 -380 0 0 0.25 0.25 {}
T {width keeps 3 sigma of threshold on. Drain on hold, so it is not swapped while it holds.} -400 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -200 0 0 {name=MS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 -230 0 1 {name=l41 lab=hold}
C {lab_pin.sym} -380 -200 0 0 {name=l42 lab=ph}
C {lab_pin.sym} -340 -170 0 1 {name=l43 lab=ramp_bias}
C {lab_pin.sym} -340 -200 0 1 {name=l44 lab=vss}
T {Dummy 0.3u/0.13u, source and drain on hold} -220 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l45 lab=hold}
C {lab_pin.sym} -220 -200 0 0 {name=l46 lab=dg}
C {lab_pin.sym} -180 -170 0 1 {name=l47 lab=hold}
C {lab_pin.sym} -180 -200 0 1 {name=l48 lab=vss}
T {CB in four plates, three over the free top layers of L2 and one over the IB source: 1417 um2, 2.14 pF nominal, 1.92 pF at bcs} 0 -380 0 0 0.25 0.25 {}
T {CB1 16.9u x 27u, CB2 18.7u x 14u, CB3 5.7u x 11.2u, CB4 27.62u x 23u; hold on the top plates} 0 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 -200 0 0 {name=CB1 model=cap_cmim w=16.9u l=27u m=1 spiceprefix=X}
C {lab_pin.sym} 40 -230 0 1 {name=l49 lab=hold}
C {lab_pin.sym} 40 -170 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 -200 0 0 {name=CB2 model=cap_cmim w=18.7u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -230 0 1 {name=l51 lab=hold}
C {lab_pin.sym} 160 -170 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 -200 0 0 {name=CB3 model=cap_cmim w=5.7u l=11.2u m=1 spiceprefix=X}
C {lab_pin.sym} 280 -230 0 1 {name=l53 lab=hold}
C {lab_pin.sym} 280 -170 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CB4 model=cap_cmim w=27.62u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l55 lab=hold}
C {lab_pin.sym} 400 -170 0 1 {name=l56 lab=vss}

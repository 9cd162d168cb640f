v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator with reset, stop switch and park} -600 -700 0 0 0.3 0.3 {}
T {Junction areas are left at 0, so the kit's subcircuits compute as/ad/ps/pd from w and ng.} -600 -670 0 0 0.2 0.2 {}
C {iopin.sym} -900 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=imir}
C {opin.sym} -900 -500 0 0 {name=p4 lab=vint}
C {ipin.sym} -900 -480 0 0 {name=p5 lab=int_rst}
C {ipin.sym} -900 -460 0 0 {name=p6 lab=int_en}
T {Minimum inverters buffer the controls. The third stage on int_en makes} -600 -540 0 0 0.2 0.2 {}
T {park rise only after the stop switch has opened.} -600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -440 0 0 {name=MR1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -470 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -580 -440 0 0 {name=l2 lab=int_rst}
C {lab_pin.sym} -540 -410 0 1 {name=l3 lab=rstb}
C {lab_pin.sym} -540 -440 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -340 0 0 {name=MR1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -370 0 1 {name=l5 lab=rstb}
C {lab_pin.sym} -580 -340 0 0 {name=l6 lab=int_rst}
C {lab_pin.sym} -540 -310 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -540 -340 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -440 0 0 {name=MR2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -470 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -420 -440 0 0 {name=l10 lab=rstb}
C {lab_pin.sym} -380 -410 0 1 {name=l11 lab=rst}
C {lab_pin.sym} -380 -440 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -340 0 0 {name=MR2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 1 {name=l13 lab=rst}
C {lab_pin.sym} -420 -340 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} -380 -310 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 -340 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -440 0 0 {name=ME1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -260 -440 0 0 {name=l18 lab=int_en}
C {lab_pin.sym} -220 -410 0 1 {name=l19 lab=enb}
C {lab_pin.sym} -220 -440 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -340 0 0 {name=ME1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -370 0 1 {name=l21 lab=enb}
C {lab_pin.sym} -260 -340 0 0 {name=l22 lab=int_en}
C {lab_pin.sym} -220 -310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -220 -340 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -440 0 0 {name=ME2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -100 -440 0 0 {name=l26 lab=enb}
C {lab_pin.sym} -60 -410 0 1 {name=l27 lab=en}
C {lab_pin.sym} -60 -440 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -340 0 0 {name=ME2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -370 0 1 {name=l29 lab=en}
C {lab_pin.sym} -100 -340 0 0 {name=l30 lab=enb}
C {lab_pin.sym} -60 -310 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -60 -340 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -440 0 0 {name=ME3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -470 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 60 -440 0 0 {name=l34 lab=en}
C {lab_pin.sym} 100 -410 0 1 {name=l35 lab=park}
C {lab_pin.sym} 100 -440 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -340 0 0 {name=ME3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -370 0 1 {name=l37 lab=park}
C {lab_pin.sym} 60 -340 0 0 {name=l38 lab=en}
C {lab_pin.sym} 100 -310 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 100 -340 0 1 {name=l40 lab=vss}
T {Reset: two minimum NMOS in series. Minimum} -600 -280 0 0 0.2 0.2 {}
T {L has the highest threshold in this} -600 -260 0 0 0.2 0.2 {}
T {process, and the stack cuts the off} -600 -240 0 0 0.2 0.2 {}
T {leakage that droops CINT during conversion} -600 -220 0 0 0.2 0.2 {}
T {almost three times.} -600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -120 0 0 {name=MRS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -150 0 1 {name=l41 lab=vint}
C {lab_pin.sym} -580 -120 0 0 {name=l42 lab=rst}
C {lab_pin.sym} -540 -90 0 1 {name=l43 lab=rmid}
C {lab_pin.sym} -540 -120 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -40 0 0 {name=MRS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -70 0 1 {name=l45 lab=rmid}
C {lab_pin.sym} -580 -40 0 0 {name=l46 lab=rst}
C {lab_pin.sym} -540 -10 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -540 -40 0 1 {name=l48 lab=vss}
T {Stop switch: two NMOS in series beside one} -240 -260 0 0 0.2 0.2 {}
T {PMOS pass vint from 0 to 0.55 V at 1.08 V.} -240 -240 0 0 0.2 0.2 {}
T {The NMOS pair is a stack for the same} -240 -220 0 0 0.2 0.2 {}
T {reason as the reset.} -240 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -120 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l49 lab=imir}
C {lab_pin.sym} -220 -120 0 0 {name=l50 lab=en}
C {lab_pin.sym} -180 -90 0 1 {name=l51 lab=smid}
C {lab_pin.sym} -180 -120 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -40 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -70 0 1 {name=l53 lab=smid}
C {lab_pin.sym} -220 -40 0 0 {name=l54 lab=en}
C {lab_pin.sym} -180 -10 0 1 {name=l55 lab=vint}
C {lab_pin.sym} -180 -40 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -80 0 0 {name=MSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -110 0 1 {name=l57 lab=imir}
C {lab_pin.sym} -60 -80 0 0 {name=l58 lab=enb}
C {lab_pin.sym} -20 -50 0 1 {name=l59 lab=vint}
C {lab_pin.sym} -20 -80 0 1 {name=l60 lab=vdd}
T {Park holds imir at vss,} 120 -240 0 0 0.2 0.2 {}
T {the level vint starts} 120 -220 0 0 0.2 0.2 {}
T {from.} 120 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -80 0 0 {name=MPK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -110 0 1 {name=l61 lab=imir}
C {lab_pin.sym} 140 -80 0 0 {name=l62 lab=park}
C {lab_pin.sym} 180 -50 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 180 -80 0 1 {name=l64 lab=vss}
T {CINT: 36.2 x 36.2 um gives} 340 -240 0 0 0.2 0.2 {}
T {1.776 pF at bcs, so 8 x CINT} 340 -220 0 0 0.2 0.2 {}
T {covers 14.1 pF (180 nA).} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 -80 0 0 {name=CINT model=cap_cmim w=36.2e-6 l=36.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -110 0 1 {name=l65 lab=vint}
C {lab_pin.sym} 380 -50 0 1 {name=l66 lab=vss}

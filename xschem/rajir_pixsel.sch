v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select buffer} -260 -200 0 0 0.3 0.3 {}
T {minimum inverters: each sel sees one gate pair, the second stage drives one switch gate} -260 -180 0 0 0.2 0.2 {}
T {junction areas: the kit's default from w and ng} -260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP1[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -100 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -220 -100 0 0 {name=l3 lab=sel[15:0]}
C {lab_pin.sym} -180 -70 0 1 {name=l4 lab=selb[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MN1[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l5 lab=selb[15:0]}
C {lab_pin.sym} -220 0 0 0 {name=l6 lab=sel[15:0]}
C {lab_pin.sym} -180 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2[15:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=selb[15:0]}
C {lab_pin.sym} 20 -70 0 1 {name=l12 lab=gate[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=gate[15:0]}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=selb[15:0]}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=vss}
T {pixel switch} 160 -200 0 0 0.3 0.3 {}
T {2u/0.25u: about 5 kohm on, so 13 mV at 2.6 uA, the same in search and slot;} 160 -180 0 0 0.2 0.2 {}
T {off, the other fifteen leak 37 nA from in at fast_hot, also the same in both} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MSW[15:0] l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=pix[15:0]}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=gate[15:0]}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=in}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=pix[15:0]}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=sel[15:0]}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=in}

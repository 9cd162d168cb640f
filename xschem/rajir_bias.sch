v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias references} -420 -320 0 0 0.3 0.3 {}
T {Junction areas are left at 0, so the kit's subcircuits compute as/ad/ps/pd from w and ng.} -420 -290 0 0 0.2 0.2 {}
T {vbn: a 1u/2u copy carries 100 nA at a 0.6 V drain} -420 -260 0 0 0.3 0.3 {}
T {MN0 is 1.28u/1.4u because its 1u/2u copies work at drains far above vbn;} -420 -200 0 0 0.2 0.2 {}
T {the shorter L cancels the spread that the wider W alone gives over the corners} -420 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MN0 l=1.4u w=1.28u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=iamp}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} -280 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 30 0 1 {name=l4 lab=vss}
T {gate fed through a resistor, so vbn is filtered} -420 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -420 0 0 0 {name=R0 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -420 -30 0 1 {name=l5 lab=iamp}
C {lab_pin.sym} -420 30 0 1 {name=l6 lab=vbn}
T {decoupling, 0.3 pF, 15.31 x 12.8 um to fit region R2} -160 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 0 0 0 {name=C0 model=cap_cmim w=15.31u l=12.8u m=1 spiceprefix=X}
C {lab_pin.sym} -120 -30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} -120 30 0 1 {name=l8 lab=vss}
T {vbpc: low-voltage cascode gate, about vdd - 0.5 V} 40 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l9 lab=vbpc}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 120 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 130 0 1 {name=l12 lab=vss}
T {long device in triode sets the mirror's drain headroom;} 160 -120 0 0 0.2 0.2 {}
T {1u/10u centres vbpc between 0.54 and 0.89 V at 100 nA} 160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPA l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 120 -70 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 120 -100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 120 30 0 1 {name=l19 lab=vbpc}
C {lab_pin.sym} 120 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 300 30 0 1 {name=l22 lab=vbpc}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=iamp}
C {opin.sym} -600 -240 0 0 {name=p4 lab=vbn}
C {opin.sym} -600 -220 0 0 {name=p5 lab=vbpc}

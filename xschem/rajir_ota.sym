v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -10 100 -10 100 130 -100 130 -100 -10 {}
L 4 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {hold} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {in} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {vbn} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
T {ota_en} -95 104 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
T {out} 95 4 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=hold dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=in dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=vbn dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=ota_en dir=in}
B 5 117.5 7.5 122.5 12.5 {name=out dir=out}
T {@symname} -100 -40 0 0 0.3 0.3 {}
T {@name} -100 -25 0 0 0.2 0.2 {}

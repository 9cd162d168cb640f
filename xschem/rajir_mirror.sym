v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -10 100 -10 100 50 -100 50 -100 -10 {}
L 4 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {x} -95 24 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
T {imir} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
T {vbpc} 95 24 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=x dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=imir dir=out}
B 5 117.5 27.5 122.5 32.5 {name=vbpc dir=in}
T {@symname} -100 -40 0 0 0.3 0.3 {}
T {@name} -100 -25 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 100 -100 100 -100 -20 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=dp dir=in}
L 4 -100 0 -120 0 {}
T {dp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=dn dir=in}
L 4 -100 20 -120 20 {}
T {dn} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 100 0 120 0 {}
T {outp} 70 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 100 20 120 20 {}
T {outn} 70 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ibf dir=inout}
L 4 -100 40 -120 40 {}
T {ibf} -95 34 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 4 100 40 120 40 {}
T {vdd} 70 34 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 4 100 60 120 60 {}
T {vss} 70 54 0 0 0.2 0.2 {}

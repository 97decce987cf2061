v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 160 -100 160 -100 -20 {}
T {@symname} -60 165 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=refp dir=in}
L 4 -100 0 -120 0 {}
T {refp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=refn dir=in}
L 4 -100 20 -120 20 {}
T {refn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=b2 dir=in}
L 4 -100 40 -120 40 {}
T {b2} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=b1 dir=in}
L 4 -100 60 -120 60 {}
T {b1} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=b0 dir=in}
L 4 -100 80 -120 80 {}
T {b0} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=f1 dir=in}
L 4 -100 100 -120 100 {}
T {f1} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=f0 dir=in}
L 4 -100 120 -120 120 {}
T {f0} -95 114 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=tapp dir=out}
L 4 100 0 120 0 {}
T {tapp} 70 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=tapn dir=out}
L 4 100 20 120 20 {}
T {tapn} 70 14 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 4 100 40 120 40 {}
T {vdd} 70 34 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 4 100 60 120 60 {}
T {vss} 70 54 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spuatt_sf: output source followers} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=dp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=dn}
C {opin.sym} -200 80 0 0 {name=p2 lab=outp}
C {opin.sym} -200 120 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p4 lab=vbp}
C {ipin.sym} -200 200 0 0 {name=p5 lab=vbpc}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mup W=100 L=2 nf=25 mult=1 ad=15.08 as=15.08 pd=111.54 ps=111.54 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=vbp}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=xp}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {25 unit fingers of 4/2 at vbp} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=Mcp W=100 L=0.5 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 540 0 0 1 {name=l6 lab=vbpc}
C {lab_pin.sym} 580 30 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vdd}
T {cascode, wide for a small V_dsat at ss cold} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 0 0 0 {name=Mfp W=300 L=0.8 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0.000966667 nrs=0.000966667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 900 0 0 1 {name=l10 lab=dp}
C {lab_pin.sym} 940 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=outp}
T {lvt for headroom, L 0.8 for G_f over corners} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mun W=100 L=2 nf=25 mult=1 ad=15.08 as=15.08 pd=111.54 ps=111.54 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l14 lab=vbp}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=vdd}
T {25 unit fingers of 4/2 at vbp} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 0 0 0 {name=Mcn W=100 L=0.5 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l17 lab=xn}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=vbpc}
C {lab_pin.sym} 1660 30 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 1660 0 0 0 {name=l20 lab=vdd}
T {cascode, wide for a small V_dsat at ss cold} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=Mfn W=300 L=0.8 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0.000966667 nrs=0.000966667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 1980 0 0 1 {name=l22 lab=dn}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=outn}
T {lvt for headroom, L 0.8 for G_f over corners} 2040 40 0 0 0.2 0.2 {}
C {capa.sym} 2360 0 0 0 {name=Cw_dp value=10f}
C {lab_pin.sym} 2360 -30 0 0 {name=l25 lab=dp}
C {lab_pin.sym} 2360 30 0 0 {name=l26 lab=vss}
T {estimated wire load} 2400 40 0 0 0.2 0.2 {}
C {capa.sym} 2720 0 0 0 {name=Cw_dn value=10f}
C {lab_pin.sym} 2720 -30 0 0 {name=l27 lab=dn}
C {lab_pin.sym} 2720 30 0 0 {name=l28 lab=vss}
T {estimated wire load} 2760 40 0 0 0.2 0.2 {}
C {capa.sym} 200 240 0 0 {name=Cw_vbp value=20f}
C {lab_pin.sym} 200 210 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 200 270 0 0 {name=l30 lab=vss}
T {estimated wire load} 240 280 0 0 0.2 0.2 {}
C {capa.sym} 560 240 0 0 {name=Cw_vbpc value=20f}
C {lab_pin.sym} 560 210 0 0 {name=l31 lab=vbpc}
C {lab_pin.sym} 560 270 0 0 {name=l32 lab=vss}
T {estimated wire load} 600 280 0 0 0.2 0.2 {}
C {capa.sym} 920 240 0 0 {name=Cw_outp value=90f}
C {lab_pin.sym} 920 210 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 920 270 0 0 {name=l34 lab=vss}
T {wiring and the follower n-well to substrate} 960 280 0 0 0.2 0.2 {}
C {capa.sym} 1280 240 0 0 {name=Cw_outn value=90f}
C {lab_pin.sym} 1280 210 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 1280 270 0 0 {name=l36 lab=vss}
T {wiring and the follower n-well to substrate} 1320 280 0 0 0.2 0.2 {}

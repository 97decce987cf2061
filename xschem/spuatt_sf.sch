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
C {iopin.sym} -200 160 0 0 {name=p4 lab=ibf}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mup W=200 L=1 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=ibf}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {25 copies of Mbf, no cascode: 0.55 V of room at ss, -40 C} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 0 0 0 {name=Mfp W=300 L=0.8 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0.000966667 nrs=0.000966667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 900 0 0 1 {name=l10 lab=dp}
C {lab_pin.sym} 940 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=outp}
T {lvt for headroom, L 0.8 for G_f over corners} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mun W=200 L=1 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l14 lab=ibf}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=vdd}
T {matched to Mup} 1320 40 0 0 0.2 0.2 {}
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
C {capa.sym} 920 240 0 0 {name=Cw_outp value=90f}
C {lab_pin.sym} 920 210 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 920 270 0 0 {name=l34 lab=vss}
T {wiring and the follower n-well to substrate} 960 280 0 0 0.2 0.2 {}
C {capa.sym} 1280 240 0 0 {name=Cw_outn value=90f}
C {lab_pin.sym} 1280 210 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 1280 270 0 0 {name=l36 lab=vss}
T {wiring and the follower n-well to substrate} 1320 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=Mbf W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 480 0 1 {name=l38 lab=ibf}
C {lab_pin.sym} 220 510 0 0 {name=l39 lab=ibf}
C {lab_pin.sym} 220 480 0 0 {name=l40 lab=vdd}
T {diode for the sources, 10 uA from spuatt_bias} 240 520 0 0 0.2 0.2 {}
C {capa.sym} 560 480 0 0 {name=Cw_ibf value=20f}
C {lab_pin.sym} 560 450 0 0 {name=l41 lab=ibf}
C {lab_pin.sym} 560 510 0 0 {name=l42 lab=vss}
T {estimated wire load} 600 520 0 0 0.2 0.2 {}

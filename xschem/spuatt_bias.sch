v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spuatt_bias: vbp and the followers' current from ibias} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=ibias}
C {opin.sym} -200 40 0 0 {name=p1 lab=vbp}
C {iopin.sym} -200 80 0 0 {name=p2 lab=ibf}
C {iopin.sym} -200 120 0 0 {name=p3 lab=ref}
C {iopin.sym} -200 160 0 0 {name=p4 lab=refg}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mn1 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {mirror, low density for the headroom of Mn3 at vbp} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=Mn1c W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 540 0 0 1 {name=l6 lab=vcn}
C {lab_pin.sym} 580 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vss}
T {cascode, holds the drain of Mn1 at 0.16 to 0.23 V} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Mn2 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 900 0 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 940 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=vss}
T {copy of Mn1} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Mn2c W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 1260 0 0 1 {name=l14 lab=vcn}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=vss}
T {copy of Mn1c} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=Mp W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 1660 30 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 1660 0 0 0 {name=l20 lab=vdd}
T {the unit, 10 uA at about 0.6 V drop} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Ms W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 1 {name=l22 lab=refg}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {level shift, weak inversion so the unit drop holds when hot} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 0 0 0 {name=Mn3 W=160 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 2340 0 0 1 {name=l26 lab=ibias}
C {lab_pin.sym} 2380 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=vss}
T {40 uA for Ms, keeps the vbp pole above the loop crossing} 2400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 0 0 0 {name=Cc W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 2720 30 0 0 {name=l30 lab=vdd}
T {dominant pole of the ref and vbp loop} 2760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=Mn4 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l31 lab=ibf}
C {lab_pin.sym} 180 240 0 1 {name=l32 lab=ibias}
C {lab_pin.sym} 220 270 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l34 lab=vss}
T {10 uA out of the followers' diode} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 240 0 0 {name=Mpc W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 540 240 0 1 {name=l36 lab=vbp}
C {lab_pin.sym} 580 270 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 580 240 0 0 {name=l38 lab=vdd}
T {one unit for the cascode bias} 600 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 240 0 0 {name=Mnc W=3 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 210 0 0 {name=l39 lab=vcn}
C {lab_pin.sym} 900 240 0 1 {name=l40 lab=vcn}
C {lab_pin.sym} 940 270 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 940 240 0 0 {name=l42 lab=vss}
T {weak diode, leaves Mn1 and Mn1c 0.1 V of slack} 960 280 0 0 0.2 0.2 {}
C {capa.sym} 1280 240 0 0 {name=Cw_ibias value=20f}
C {lab_pin.sym} 1280 210 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 1280 270 0 0 {name=l44 lab=vss}
T {estimated wire load} 1320 280 0 0 0.2 0.2 {}
C {capa.sym} 1640 240 0 0 {name=Cw_vbp value=30f}
C {lab_pin.sym} 1640 210 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 1640 270 0 0 {name=l46 lab=vss}
T {estimated wire load} 1680 280 0 0 0.2 0.2 {}

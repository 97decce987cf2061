v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spuatt_ea: error amplifier of the master loop. Every bias that a PMOS takes is held to vdd by a capacitor, every device on vg is shielded from vdd, and the Miller capacitor grows at the low codes, where the loop factor is largest} -300 -560 0 0 0.4 0.4 {}
T {Pins} -320 -380 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p0 lab=mp}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=mn}
C {ipin.sym} -300 -220 0 0 {name=p2 lab=tapp}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=tapn}
C {opin.sym} -300 -140 0 0 {name=p4 lab=vg}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=vbp}
C {ipin.sym} -300 -60 0 0 {name=p6 lab=b2}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=b1}
C {iopin.sym} -300 20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p9 lab=vss}
T {b2 and b1 are the code's upper bits: 0 or vdd} -320 100 0 0 0.2 0.2 {}

T {Bias: vbp low-passed to vdd, two 10 uA units into NMOS references} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 60 -250 0 0 {name=Rf W=0.35 L=200 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 60 -280 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 40 -250 0 1 {name=l2 lab=vss}
N 60 -220 60 -200 {lab=vbpf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -230 2 0 {name=Cf W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 160 -260 0 0 {name=l3 lab=vdd}
T {0.5 us with Rf: V_sg holds above 1 MHz} 0 -180 0 0 0.2 0.2 {}
N 60 -200 160 -200 {lab=vbpf}
N 160 -200 240 -200 {lab=vbpf}
N 240 -200 520 -200 {lab=vbpf}
C {sky130_fd_pr/pfet_01v8.sym} 280 -100 0 0 {name=Mbias_source W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 260 -100 240 -100 {lab=vbpf}
N 240 -100 240 -200 {lab=vbpf}
C {lab_pin.sym} 300 -130 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 300 -100 0 0 {name=l5 lab=vdd}
N 300 -70 300 40 {lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=Mnbias W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 300 70 300 40 {lab=nbias}
N 260 100 240 100 {lab=nbias}
N 240 100 240 40 {lab=nbias}
N 240 40 300 40 {lab=nbias}
C {lab_pin.sym} 300 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 300 100 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=Cnbias W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 400 70 400 40 {lab=nbias}
N 300 40 400 40 {lab=nbias}
N 400 40 440 40 {lab=nbias}
C {lab_pin.sym} 440 40 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} 400 130 0 0 {name=l9 lab=vss}
T {nbias: the sinks, the second stage's cascode} 240 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -100 0 0 {name=Mncas_source W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 -100 520 -100 {lab=vbpf}
N 520 -100 520 -200 {lab=vbpf}
C {lab_pin.sym} 520 -200 0 0 {name=l127 lab=vbpf}
C {lab_pin.sym} 580 -130 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l11 lab=vdd}
N 580 -70 580 40 {lab=ncas}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=Mncas W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 70 580 40 {lab=ncas}
N 540 100 520 100 {lab=ncas}
N 520 100 520 40 {lab=ncas}
N 520 40 580 40 {lab=ncas}
C {lab_pin.sym} 580 130 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 100 0 0 {name=Cncas W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 680 70 680 40 {lab=ncas}
N 580 40 680 40 {lab=ncas}
N 680 40 720 40 {lab=ncas}
C {lab_pin.sym} 720 40 0 0 {name=l14 lab=ncas}
C {lab_pin.sym} 680 130 0 0 {name=l15 lab=vss}
T {ncas: gates of the mirror's cascodes} 520 170 0 0 0.2 0.2 {}

T {PMOS gate biases, each held to vdd by a capacitor} 900 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -100 0 0 {name=Mtail_diode W=36 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 940 -100 920 -100 {lab=tail_bias}
N 920 -100 920 -40 {lab=tail_bias}
N 920 -40 980 -40 {lab=tail_bias}
C {lab_pin.sym} 980 -130 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l17 lab=vdd}
N 980 -70 980 -40 {lab=tail_bias}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=Mtail_sink W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 70 980 -40 {lab=tail_bias}
C {lab_pin.sym} 940 100 0 1 {name=l18 lab=nbias}
C {lab_pin.sym} 980 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -100 2 0 {name=Ctail_bias W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 -130 0 0 {name=l21 lab=vdd}
N 1080 -70 1080 -40 {lab=tail_bias}
N 980 -40 1080 -40 {lab=tail_bias}
N 1080 -40 1120 -40 {lab=tail_bias}
C {lab_pin.sym} 1120 -40 0 0 {name=l22 lab=tail_bias}
T {tails, 40 uA each} 900 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=Mvtc_diode W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1180 -100 1160 -100 {lab=vtc}
N 1160 -100 1160 -40 {lab=vtc}
N 1160 -40 1220 -40 {lab=vtc}
C {lab_pin.sym} 1220 -130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l24 lab=vdd}
N 1220 -70 1220 -40 {lab=vtc}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mvtc_sink W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 70 1220 -40 {lab=vtc}
C {lab_pin.sym} 1180 100 0 1 {name=l25 lab=nbias}
C {lab_pin.sym} 1220 130 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -100 2 0 {name=Cvtc_bias W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l28 lab=vdd}
N 1320 -70 1320 -40 {lab=vtc}
N 1220 -40 1320 -40 {lab=vtc}
N 1320 -40 1360 -40 {lab=vtc}
C {lab_pin.sym} 1360 -40 0 0 {name=l29 lab=vtc}
T {tail cascodes' gates} 1140 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -100 0 0 {name=Mload_diode W=240 L=1.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1420 -100 1400 -100 {lab=load_bias}
N 1400 -100 1400 -40 {lab=load_bias}
N 1400 -40 1460 -40 {lab=load_bias}
C {lab_pin.sym} 1460 -130 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1460 -100 0 0 {name=l31 lab=vdd}
N 1460 -70 1460 -40 {lab=load_bias}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=Mload_sink W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 70 1460 -40 {lab=load_bias}
C {lab_pin.sym} 1420 100 0 1 {name=l32 lab=nbias}
C {lab_pin.sym} 1460 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1460 100 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -100 2 0 {name=Cload_bias W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 -130 0 0 {name=l35 lab=vdd}
N 1560 -70 1560 -40 {lab=load_bias}
N 1460 -40 1560 -40 {lab=load_bias}
N 1560 -40 1600 -40 {lab=load_bias}
C {lab_pin.sym} 1600 -40 0 0 {name=l36 lab=load_bias}
T {output load, 40 uA} 1380 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -100 0 0 {name=Mvbc_diode W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1660 -100 1640 -100 {lab=vbc}
N 1640 -100 1640 -40 {lab=vbc}
N 1640 -40 1700 -40 {lab=vbc}
C {lab_pin.sym} 1700 -130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1700 -100 0 0 {name=l38 lab=vdd}
N 1700 -70 1700 -40 {lab=vbc}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=Mvbc_sink W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 70 1700 -40 {lab=vbc}
C {lab_pin.sym} 1660 100 0 1 {name=l39 lab=nbias}
C {lab_pin.sym} 1700 130 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1700 100 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 2 0 {name=Cvbc_bias W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 0 {name=l42 lab=vdd}
N 1800 -70 1800 -40 {lab=vbc}
N 1700 -40 1800 -40 {lab=vbc}
N 1800 -40 1840 -40 {lab=vbc}
C {lab_pin.sym} 1840 -40 0 0 {name=l43 lab=vbc}
T {reference of the cascode's boost} 1620 170 0 0 0.2 0.2 {}

T {Input wells on a low-passed vdd} 1940 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1960 -100 0 0 {name=Rwell W=0.35 L=200 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1960 -130 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1940 -100 0 1 {name=l45 lab=vss}
N 1960 -70 1960 -40 {lab=vwell}
N 1960 -40 1960 30 {lab=vwell}
N 1960 -40 2000 -40 {lab=vwell}
C {lab_pin.sym} 2000 -40 0 0 {name=l46 lab=vwell}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 60 0 0 {name=Cwell W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1960 90 0 0 {name=l47 lab=vss}
T {no current: a 0.3 MHz low-pass} 1900 140 0 0 0.2 0.2 {}

T {First stage: cascoded tails, filtered wells, cascoded lvt mirror} 2200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=Mtail1 W=144 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 2280 -300 0 1 {name=l49 lab=tail_bias}
C {lab_pin.sym} 2320 -300 0 0 {name=l50 lab=vdd}
N 2320 -270 2320 -250 {lab=tx1}
N 2320 -250 2320 -230 {lab=tx1}
C {lab_pin.sym} 2320 -250 0 0 {name=l51 lab=tx1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -200 0 0 {name=Mtcas1 W=72 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 -200 0 1 {name=l52 lab=vtc}
C {lab_pin.sym} 2320 -200 0 0 {name=l53 lab=tx1}
T {gate and source follow vdd} 2360 -240 0 0 0.2 0.2 {}
N 2320 -170 2320 -140 {lab=tail1}
N 2260 -140 2320 -140 {lab=tail1}
N 2320 -140 2380 -140 {lab=tail1}
N 2380 -140 2420 -140 {lab=tail1}
C {lab_pin.sym} 2420 -140 0 0 {name=l54 lab=tail1}
N 2260 -140 2260 -90 {lab=tail1}
N 2380 -140 2380 -90 {lab=tail1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -60 0 0 {name=Min_mp W=168 L=8 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -60 0 1 {name=l55 lab=mp}
C {lab_pin.sym} 2260 -60 0 0 {name=l56 lab=vwell}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -60 0 1 {name=Min_tapp W=168 L=8 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -60 0 0 {name=l57 lab=tapp}
C {lab_pin.sym} 2380 -60 0 1 {name=l58 lab=vwell}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=Mtail2 W=144 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2680 -300 0 1 {name=l60 lab=tail_bias}
C {lab_pin.sym} 2720 -300 0 0 {name=l61 lab=vdd}
N 2720 -270 2720 -250 {lab=tx2}
N 2720 -250 2720 -230 {lab=tx2}
C {lab_pin.sym} 2720 -250 0 0 {name=l62 lab=tx2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -200 0 0 {name=Mtcas2 W=72 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 -200 0 1 {name=l63 lab=vtc}
C {lab_pin.sym} 2720 -200 0 0 {name=l64 lab=tx2}
N 2720 -170 2720 -140 {lab=tail2}
N 2660 -140 2720 -140 {lab=tail2}
N 2720 -140 2780 -140 {lab=tail2}
N 2780 -140 2820 -140 {lab=tail2}
C {lab_pin.sym} 2820 -140 0 0 {name=l65 lab=tail2}
N 2660 -140 2660 -90 {lab=tail2}
N 2780 -140 2780 -90 {lab=tail2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -60 0 0 {name=Min_tapn W=168 L=8 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -60 0 1 {name=l66 lab=tapn}
C {lab_pin.sym} 2660 -60 0 0 {name=l67 lab=vwell}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -60 0 1 {name=Min_mn W=168 L=8 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -60 0 0 {name=l68 lab=mn}
C {lab_pin.sym} 2780 -60 0 1 {name=l69 lab=vwell}
N 2260 -30 2260 0 {lab=y}
N 2260 0 2660 0 {lab=y}
N 2660 -30 2660 0 {lab=y}
N 2660 0 2660 50 {lab=y}
N 2660 0 2700 0 {lab=y}
C {lab_pin.sym} 2700 0 0 0 {name=l70 lab=y}
N 2380 -30 2380 20 {lab=diode}
N 2380 20 2380 50 {lab=diode}
N 2380 20 2520 20 {lab=diode}
N 2520 20 2780 20 {lab=diode}
N 2780 -30 2780 20 {lab=diode}
N 2780 20 2840 20 {lab=diode}
C {lab_pin.sym} 2840 20 0 0 {name=l71 lab=diode}
C {sky130_fd_pr/nfet_01v8.sym} 2400 80 0 1 {name=Mcascode_diode W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 80 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 80 0 0 {name=Mcascode_y W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 80 0 0 {name=l73 lab=vss}
N 2420 80 2620 80 {lab=ncas}
C {lab_pin.sym} 2420 80 0 0 {name=l74 lab=ncas}
N 2380 110 2380 140 {lab=diode_low}
N 2380 140 2380 170 {lab=diode_low}
C {lab_pin.sym} 2380 140 0 1 {name=l128 lab=diode_low}
N 2660 110 2660 140 {lab=y_low}
N 2660 140 2660 170 {lab=y_low}
C {lab_pin.sym} 2660 140 0 0 {name=l129 lab=y_low}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 1 {name=Mmirror_diode W=512 L=2 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 230 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2380 200 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 200 0 0 {name=Mmirror_y W=512 L=2 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 230 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2660 200 0 0 {name=l78 lab=vss}
N 2420 200 2520 200 {lab=diode}
N 2520 200 2620 200 {lab=diode}
N 2520 20 2520 200 {lab=diode}
T {1024 um2 each, kept for the offset} 2400 260 0 0 0.2 0.2 {}

T {Second stage and its shielded load} 3200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=Mload W=1000 L=1.5 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 3280 -300 0 1 {name=l80 lab=load_bias}
C {lab_pin.sym} 3320 -300 0 0 {name=l81 lab=vdd}
T {gate, source, well and drain follow vdd; one finger more for the boost's 1.7 uA, so the second stage keeps 40 uA} 3360 -310 0 0 0.2 0.2 {}
N 3320 -270 3320 -250 {lab=x}
N 3320 -250 3320 -230 {lab=x}
C {lab_pin.sym} 3320 -250 0 0 {name=l82 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=Mload_cascode W=96 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -200 0 1 {name=l83 lab=cascode_gate}
C {lab_pin.sym} 3320 -200 0 0 {name=l84 lab=x}
T {small, well on its source: ~50 fF to vg; gate from the boost below} 3360 -210 0 0 0.2 0.2 {}
N 3320 -170 3320 -130 {lab=vg}
N 3320 -130 3320 -100 {lab=vg}
N 3320 -130 3460 -130 {lab=vg}
C {lab_pin.sym} 3460 -130 0 0 {name=l85 lab=vg}
N 3460 -130 3460 -90 {lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 -60 0 0 {name=Cgate W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3460 -30 0 0 {name=l86 lab=vss}
T {holds vg above 20 MHz} 3480 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -70 0 0 {name=Mcascode_stage2 W=64 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -70 0 1 {name=l87 lab=nbias}
C {lab_pin.sym} 3320 -70 0 0 {name=l88 lab=vss}
N 3320 -40 3320 0 {lab=stage2_low}
N 3320 0 3320 30 {lab=stage2_low}
C {lab_pin.sym} 3320 0 0 0 {name=l130 lab=stage2_low}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 60 0 0 {name=Mstage2 W=512 L=2 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 60 0 1 {name=l89 lab=y}
C {lab_pin.sym} 3320 90 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 3320 60 0 0 {name=l91 lab=vss}
T {mirror's density: y within 1 mV of diode} 3360 110 0 0 0.2 0.2 {}

T {Gain boost of the load cascode} 3200 240 0 0 0.3 0.3 {}
T {Holds x at vbc plus one V_sg of Mboost_input, 90 to 120 mV under vdd, so the load keeps its gain while the cascode runs into triode near vdd - 0.15 V} 3200 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 380 0 0 {name=Mboost_source W=40 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 350 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 3280 380 0 1 {name=l135 lab=load_bias}
C {lab_pin.sym} 3320 380 0 0 {name=l136 lab=vdd}
T {load's density: 1.7 uA} 3100 330 0 0 0.2 0.2 {}
N 3320 410 3320 440 {lab=cascode_gate}
N 3320 440 3320 470 {lab=cascode_gate}
N 3200 440 3320 440 {lab=cascode_gate}
C {lab_pin.sym} 3200 440 0 1 {name=l137 lab=cascode_gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 500 2 0 {name=Cboost W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3160 470 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 3160 530 0 0 {name=l139 lab=cascode_gate}
T {slow boost loop: over the ripple band cascode_gate rides on vdd, as vbc did} 3000 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 500 0 1 {name=Mboost_mirror W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 530 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 3320 500 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 380 0 0 {name=Mboost_input W=2.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 350 0 0 {name=l142 lab=x}
C {lab_pin.sym} 3480 380 0 1 {name=l143 lab=vbc}
C {lab_pin.sym} 3520 380 0 0 {name=l144 lab=x}
T {a third of Mvbc_diode's density} 3560 330 0 0 0.2 0.2 {}
N 3520 410 3520 440 {lab=boost_sense}
N 3520 440 3520 470 {lab=boost_sense}
N 3480 440 3520 440 {lab=boost_sense}
N 3480 440 3480 500 {lab=boost_sense}
N 3360 500 3420 500 {lab=boost_sense}
N 3420 500 3480 500 {lab=boost_sense}
C {lab_pin.sym} 3420 500 0 0 {name=l145 lab=boost_sense}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=Mboost_diode W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 530 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 3520 500 0 0 {name=l147 lab=vss}
T {long, for the boost's gain} 3400 570 0 0 0.2 0.2 {}

T {Compensation, switched by b2 and b1} 3700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3760 -200 0 0 {name=Rzero W=1.41 L=8 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3760 -230 0 0 {name=l92 lab=y}
C {lab_pin.sym} 3740 -200 0 1 {name=l93 lab=vss}
N 3760 -170 3760 -140 {lab=miller}
N 3760 -140 3860 -140 {lab=miller}
N 3860 -140 4020 -140 {lab=miller}
N 4020 -140 4180 -140 {lab=miller}
N 4180 -140 4420 -140 {lab=miller}
N 4420 -140 4580 -140 {lab=miller}
N 4580 -140 4640 -140 {lab=miller}
C {lab_pin.sym} 4640 -140 0 0 {name=l131 lab=miller}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3860 -110 0 0 {name=Cmiller W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3860 -80 0 0 {name=l94 lab=vg}
T {codes 6 and 7; plus b1's at 4 and 5, plus b2's at 2 and 3, both at 0 and 1} 3700 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4040 -110 2 0 {name=Mswitch_b2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4060 -110 0 0 {name=l95 lab=nb2}
C {lab_pin.sym} 4020 -110 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -110 2 0 {name=Mkeeper_b2 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -110 0 0 {name=l97 lab=nbias}
C {lab_pin.sym} 4180 -110 0 1 {name=l98 lab=vss}
N 4020 -80 4020 -50 {lab=mb2}
N 4180 -80 4180 -50 {lab=mb2}
N 4020 -50 4100 -50 {lab=mb2}
N 4100 -50 4180 -50 {lab=mb2}
C {lab_pin.sym} 4100 -50 0 1 {name=l132 lab=mb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 -20 0 0 {name=Cmiller_b2 W=37 L=37 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4100 10 0 0 {name=l99 lab=vg}
T {keeper, weakly on: mb2 stays at the Miller level} 3960 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4040 120 0 0 {name=Minv_p_b2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4060 90 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 4060 120 0 0 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4040 220 0 0 {name=Minv_n_b2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4060 250 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 4060 220 0 0 {name=l103 lab=vss}
N 4060 150 4060 170 {lab=nb2}
N 4060 170 4060 190 {lab=nb2}
N 4060 170 4100 170 {lab=nb2}
C {lab_pin.sym} 4100 170 0 0 {name=l104 lab=nb2}
N 4020 120 4000 120 {lab=b2}
N 4000 120 4000 170 {lab=b2}
N 4000 170 4000 220 {lab=b2}
N 4000 220 4020 220 {lab=b2}
N 3980 170 4000 170 {lab=b2}
C {lab_pin.sym} 3980 170 0 1 {name=l105 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 4440 -110 2 0 {name=Mswitch_b1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4460 -110 0 0 {name=l106 lab=nb1}
C {lab_pin.sym} 4420 -110 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -110 2 0 {name=Mkeeper_b1 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -110 0 0 {name=l108 lab=nbias}
C {lab_pin.sym} 4580 -110 0 1 {name=l109 lab=vss}
N 4420 -80 4420 -50 {lab=mb1}
N 4580 -80 4580 -50 {lab=mb1}
N 4420 -50 4500 -50 {lab=mb1}
N 4500 -50 4580 -50 {lab=mb1}
C {lab_pin.sym} 4500 -50 0 1 {name=l133 lab=mb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -20 0 0 {name=Cmiller_b1 W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4500 10 0 0 {name=l110 lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 4440 120 0 0 {name=Minv_p_b1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4460 90 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 4460 120 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4440 220 0 0 {name=Minv_n_b1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4460 250 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 4460 220 0 0 {name=l114 lab=vss}
N 4460 150 4460 170 {lab=nb1}
N 4460 170 4460 190 {lab=nb1}
N 4460 170 4500 170 {lab=nb1}
C {lab_pin.sym} 4500 170 0 0 {name=l115 lab=nb1}
N 4420 120 4400 120 {lab=b1}
N 4400 120 4400 170 {lab=b1}
N 4400 170 4400 220 {lab=b1}
N 4400 220 4420 220 {lab=b1}
N 4380 170 4400 170 {lab=b1}
C {lab_pin.sym} 4380 170 0 1 {name=l116 lab=b1}

T {Estimated wire loads} 4800 -420 0 0 0.3 0.3 {}
C {capa.sym} 4800 0 0 0 {name=Cw_y value=10f}
C {lab_pin.sym} 4800 -30 0 0 {name=l117 lab=y}
C {lab_pin.sym} 4800 30 0 0 {name=l118 lab=vss}
C {capa.sym} 4900 0 0 0 {name=Cw_diode value=10f}
C {lab_pin.sym} 4900 -30 0 0 {name=l119 lab=diode}
C {lab_pin.sym} 4900 30 0 0 {name=l120 lab=vss}
C {capa.sym} 5000 0 0 0 {name=Cw_tail1 value=5f}
C {lab_pin.sym} 5000 -30 0 0 {name=l121 lab=tail1}
C {lab_pin.sym} 5000 30 0 0 {name=l122 lab=vss}
C {capa.sym} 5100 0 0 0 {name=Cw_tail2 value=5f}
C {lab_pin.sym} 5100 -30 0 0 {name=l123 lab=tail2}
C {lab_pin.sym} 5100 30 0 0 {name=l124 lab=vss}
C {capa.sym} 5200 0 0 0 {name=Cw_vg value=10f}
C {lab_pin.sym} 5200 -30 0 0 {name=l125 lab=vg}
C {lab_pin.sym} 5200 30 0 0 {name=l126 lab=vss}

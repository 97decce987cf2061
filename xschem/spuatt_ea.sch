v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spuatt_ea: error amplifier of the master loop} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=mp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=mn}
C {ipin.sym} -200 80 0 0 {name=p2 lab=tapp}
C {ipin.sym} -200 120 0 0 {name=p3 lab=tapn}
C {opin.sym} -200 160 0 0 {name=p4 lab=vg}
C {ipin.sym} -200 200 0 0 {name=p5 lab=vbp}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mtail1 W=480 L=1.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=load_bias}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=tail1}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {twice Mload_diode, 20 uA a pair. Low density because a unit at vbp keeps only 47 mV at ss, -40 C} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=Min_mp W=84 L=8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=tail1}
C {lab_pin.sym} 540 0 0 1 {name=l6 lab=mp}
C {lab_pin.sym} 580 30 0 0 {name=l7 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vdd}
T {L=8 for first-stage gain, as the drains have little room at fs, 125 C} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 0 0 0 {name=Min_tapp W=84 L=8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l9 lab=tail1}
C {lab_pin.sym} 900 0 0 1 {name=l10 lab=tapp}
C {lab_pin.sym} 940 30 0 0 {name=l11 lab=diode}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=vdd}
T {matched to its pair} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mtail2 W=480 L=1.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l14 lab=load_bias}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=tail2}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=vdd}
T {matched to Mtail1} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 0 0 0 {name=Min_tapn W=84 L=8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l17 lab=tail2}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=tapn}
C {lab_pin.sym} 1660 30 0 0 {name=l19 lab=y}
C {lab_pin.sym} 1660 0 0 0 {name=l20 lab=vdd}
T {L=8 for first-stage gain, as the drains have little room at fs, 125 C} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=Min_mn W=84 L=8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=tail2}
C {lab_pin.sym} 1980 0 0 1 {name=l22 lab=mn}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=diode}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {matched to its pair} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 0 0 0 {name=Mmirror_diode W=512 L=2 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l25 lab=diode_low}
C {lab_pin.sym} 2340 0 0 1 {name=l26 lab=diode}
C {lab_pin.sym} 2380 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=vss}
T {lvt sets the input drains low, 1024 um2 keeps its offset below the inputs} 2400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 0 0 0 {name=Mmirror_y W=512 L=2 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 0 {name=l29 lab=y_low}
C {lab_pin.sym} 2700 0 0 1 {name=l30 lab=diode}
C {lab_pin.sym} 2740 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2740 0 0 0 {name=l32 lab=vss}
T {matched to the diode side} 2760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=Mcascode_diode W=32 L=1 nf=2 mult=1 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l33 lab=diode}
C {lab_pin.sym} 180 240 0 1 {name=l34 lab=cascode_bias}
C {lab_pin.sym} 220 270 0 0 {name=l35 lab=diode_low}
C {lab_pin.sym} 220 240 0 0 {name=l36 lab=vss}
T {low-voltage cascode for first-stage gain} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 240 0 0 {name=Mcascode_y W=32 L=1 nf=2 mult=1 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 210 0 0 {name=l37 lab=y}
C {lab_pin.sym} 540 240 0 1 {name=l38 lab=cascode_bias}
C {lab_pin.sym} 580 270 0 0 {name=l39 lab=y_low}
C {lab_pin.sym} 580 240 0 0 {name=l40 lab=vss}
T {matched to the diode side} 600 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 240 0 0 {name=Mcascode_source W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 210 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 900 240 0 1 {name=l42 lab=vbp}
C {lab_pin.sym} 940 270 0 0 {name=l43 lab=cascode_bias}
C {lab_pin.sym} 940 240 0 0 {name=l44 lab=vdd}
T {one unit, 10 uA} 960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=Mcascode_bias W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l45 lab=cascode_bias}
C {lab_pin.sym} 1260 240 0 1 {name=l46 lab=cascode_bias}
C {lab_pin.sym} 1300 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1300 240 0 0 {name=l48 lab=vss}
T {puts the mirror drains midway between the mirror and cascode saturation edges} 1320 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 240 0 0 {name=Mstage2a W=512 L=2 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 210 0 0 {name=l49 lab=stage2_low}
C {lab_pin.sym} 1620 240 0 1 {name=l50 lab=y}
C {lab_pin.sym} 1660 270 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1660 240 0 0 {name=l52 lab=vss}
T {with Mstage2b, twice the mirror at twice its current, so y sits on the diode voltage} 1680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=Mstage2b W=512 L=2 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l72 lab=stage2_low}
C {lab_pin.sym} 180 720 0 1 {name=l73 lab=y}
C {lab_pin.sym} 220 750 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 220 720 0 0 {name=l75 lab=vss}
T {second half of Mstage2a, the model stops short of 1024 um width} 240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 720 0 0 {name=Mcascode_stage2 W=64 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 690 0 0 {name=l76 lab=vg}
C {lab_pin.sym} 540 720 0 1 {name=l77 lab=cascode_bias}
C {lab_pin.sym} 580 750 0 0 {name=l78 lab=stage2_low}
C {lab_pin.sym} 580 720 0 0 {name=l79 lab=vss}
T {twice Mcascode_y, so Mstage2a and Mstage2b see the mirror's drain voltage} 600 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 240 0 0 {name=Mload W=960 L=1.5 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1980 240 0 1 {name=l54 lab=load_bias}
C {lab_pin.sym} 2020 270 0 0 {name=l55 lab=vg}
C {lab_pin.sym} 2020 240 0 0 {name=l56 lab=vdd}
T {40 uA in weak inversion, saturated with 0.15 V across it} 2040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 720 0 0 {name=Mload_diode W=240 L=1.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 690 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 900 720 0 1 {name=l81 lab=load_bias}
C {lab_pin.sym} 940 750 0 0 {name=l82 lab=load_bias}
C {lab_pin.sym} 940 720 0 0 {name=l83 lab=vdd}
T {a quarter of Mload, so Mload carries four times the sink current} 960 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 720 0 0 {name=Mload_sink W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l84 lab=load_bias}
C {lab_pin.sym} 1260 720 0 1 {name=l85 lab=cascode_bias}
C {lab_pin.sym} 1300 750 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1300 720 0 0 {name=l87 lab=vss}
T {copy of Mcascode_bias, one unit's 10 uA} 1320 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2360 240 0 0 {name=Rzero W=1.41 L=48 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 210 0 0 {name=l57 lab=y}
C {lab_pin.sym} 2360 270 0 0 {name=l58 lab=miller}
C {lab_pin.sym} 2340 240 0 1 {name=l59 lab=vss}
T {about 11.6 kohm, zero in the left half plane. 5.8 kohm left 52.5 deg at ff, -40 C} 2400 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 240 0 0 {name=Cmiller W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2720 210 0 0 {name=l60 lab=miller}
C {lab_pin.sym} 2720 270 0 0 {name=l61 lab=vg}
T {about 3 pF for margin with the larger input and mirror gates, bottom plate on vg} 2760 280 0 0 0.2 0.2 {}
C {capa.sym} 200 480 0 0 {name=Cw_y value=10f}
C {lab_pin.sym} 200 450 0 0 {name=l62 lab=y}
C {lab_pin.sym} 200 510 0 0 {name=l63 lab=vss}
T {estimated wire load} 240 520 0 0 0.2 0.2 {}
C {capa.sym} 560 480 0 0 {name=Cw_diode value=10f}
C {lab_pin.sym} 560 450 0 0 {name=l64 lab=diode}
C {lab_pin.sym} 560 510 0 0 {name=l65 lab=vss}
T {estimated wire load} 600 520 0 0 0.2 0.2 {}
C {capa.sym} 920 480 0 0 {name=Cw_tail1 value=5f}
C {lab_pin.sym} 920 450 0 0 {name=l66 lab=tail1}
C {lab_pin.sym} 920 510 0 0 {name=l67 lab=vss}
T {estimated wire load} 960 520 0 0 0.2 0.2 {}
C {capa.sym} 1280 480 0 0 {name=Cw_tail2 value=5f}
C {lab_pin.sym} 1280 450 0 0 {name=l68 lab=tail2}
C {lab_pin.sym} 1280 510 0 0 {name=l69 lab=vss}
T {estimated wire load} 1320 520 0 0 0.2 0.2 {}
C {capa.sym} 1640 480 0 0 {name=Cw_vg value=10f}
C {lab_pin.sym} 1640 450 0 0 {name=l70 lab=vg}
C {lab_pin.sym} 1640 510 0 0 {name=l71 lab=vss}
T {estimated wire load} 1680 520 0 0 0.2 0.2 {}

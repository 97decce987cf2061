v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spuatt_sf: output source followers} 100 -420 0 0 0.4 0.4 {}
T {Bias} 160 -360 0 0 0.3 0.3 {}
T {Supply filter} 430 -400 0 0 0.3 0.3 {}
T {Follower, p side} 640 -360 0 0 0.3 0.3 {}
T {Follower, n side} 1040 -360 0 0 0.3 0.3 {}
T {Wire loads} 400 340 0 0 0.3 0.3 {}
N 120 -320 520 -320 {lab=vdd}
N 220 -260 250 -260 {lab=vddf}
N 250 -260 340 -260 {lab=vddf}
N 340 -260 520 -260 {lab=vddf}
N 520 -260 600 -260 {lab=vddf}
N 600 -260 720 -260 {lab=vddf}
N 720 -260 750 -260 {lab=vddf}
N 750 -260 1120 -260 {lab=vddf}
N 1120 -260 1150 -260 {lab=vddf}
N 220 -260 220 -190 {lab=vddf}
N 220 -160 250 -160 {lab=vddf}
N 250 -160 250 -260 {lab=vddf}
N 340 -260 340 -210 {lab=vddf}
N 600 -260 600 -230 {lab=vddf}
N 720 -260 720 -190 {lab=vddf}
N 720 -160 750 -160 {lab=vddf}
N 750 -160 750 -260 {lab=vddf}
N 1120 -260 1120 -190 {lab=vddf}
N 1120 -160 1150 -160 {lab=vddf}
N 1150 -160 1150 -260 {lab=vddf}
N 120 -100 160 -100 {lab=ibf}
N 160 -100 220 -100 {lab=ibf}
N 220 -100 340 -100 {lab=ibf}
N 340 -100 440 -100 {lab=ibf}
N 440 -100 660 -100 {lab=ibf}
N 660 -100 1060 -100 {lab=ibf}
N 180 -160 160 -160 {lab=ibf}
N 160 -160 160 -100 {lab=ibf}
N 220 -130 220 -100 {lab=ibf}
N 340 -150 340 -100 {lab=ibf}
N 680 -160 660 -160 {lab=ibf}
N 660 -160 660 -100 {lab=ibf}
N 1080 -160 1060 -160 {lab=ibf}
N 1060 -160 1060 -100 {lab=ibf}
N 120 10 560 10 {lab=dp}
N 560 10 680 10 {lab=dp}
N 720 -130 720 -40 {lab=outp}
N 720 -40 720 -20 {lab=outp}
N 720 -40 750 -40 {lab=outp}
N 750 -40 820 -40 {lab=outp}
N 820 -40 900 -40 {lab=outp}
N 720 10 750 10 {lab=outp}
N 750 10 750 -40 {lab=outp}
N 120 130 960 130 {lab=dn}
N 960 130 1000 130 {lab=dn}
N 1000 130 1000 10 {lab=dn}
N 1000 10 1080 10 {lab=dn}
N 1120 -130 1120 -40 {lab=outn}
N 1120 -40 1120 -20 {lab=outn}
N 1120 -40 1150 -40 {lab=outn}
N 1150 -40 1220 -40 {lab=outn}
N 1220 -40 1300 -40 {lab=outn}
N 1120 10 1150 10 {lab=outn}
N 1150 10 1150 -40 {lab=outn}
N 440 -40 440 300 {lab=vss}
N 560 70 560 300 {lab=vss}
N 720 40 720 300 {lab=vss}
N 820 20 820 300 {lab=vss}
N 960 190 960 300 {lab=vss}
N 1120 40 1120 300 {lab=vss}
N 1220 20 1220 300 {lab=vss}
N 120 300 440 300 {lab=vss}
N 440 300 560 300 {lab=vss}
N 560 300 720 300 {lab=vss}
N 720 300 820 300 {lab=vss}
N 820 300 960 300 {lab=vss}
N 960 300 1120 300 {lab=vss}
N 1120 300 1220 300 {lab=vss}
C {iopin.sym} 120 -320 0 1 {name=p5 lab=vdd}
C {iopin.sym} 120 -100 0 1 {name=p4 lab=ibf}
C {ipin.sym} 120 10 0 0 {name=p0 lab=dp}
C {ipin.sym} 120 130 0 0 {name=p1 lab=dn}
C {iopin.sym} 120 300 0 1 {name=p6 lab=vss}
C {opin.sym} 900 -40 0 0 {name=p2 lab=outp}
C {opin.sym} 1300 -40 0 0 {name=p3 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=Mbf W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode for the sources, 10 uA from spuatt_bias} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -180 0 0 {name=Cbias W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 5 pF: holds the sources' V_sg against vdd ripple. 47 MHz sidebands -60.4 to -67.5 dBc (ripple, ss, -40 C, code 0)} 360 -230 0 0 0.2 0.2 {}
C {capa.sym} 440 -70 0 0 {name=Cw_ibf value=20f}
T {estimated wire load} 455 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=Mup W=200 L=1 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {25 copies of Mbf, no cascode: 0.55 V of room at ss, -40 C} 760 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 10 0 0 {name=Mfp W=300 L=0.8 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0.000966667 nrs=0.000966667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt for headroom, L 0.8 for G_f over corners, well on its source} 580 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -160 0 0 {name=Mun W=200 L=1 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to Mup} 1160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 10 0 0 {name=Mfn W=300 L=0.8 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0.000966667 nrs=0.000966667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to Mfp} 1160 50 0 0 0.2 0.2 {}
C {capa.sym} 560 40 0 0 {name=Cw_dp value=10f}
C {capa.sym} 820 -10 0 0 {name=Cw_outp value=90f}
C {capa.sym} 960 160 0 0 {name=Cw_dn value=10f}
C {capa.sym} 1220 -10 0 0 {name=Cw_outn value=90f}
T {dp and dn: wiring. outp and outn: wiring and the follower n-well to substrate} 400 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -290 0 0 {name=Rfilt[1:0] W=5.73 L=6.5 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {lab_pin.sym} 500 -290 0 0 {name=l1 sel=true lab=vss}
T {two in parallel, about 240 ohm: 0.13 V at the sources' 0.52 mA, 45 uA per um of width} 540 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=Cfilt[2:0] W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -170 0 0 {name=l2 sel=true lab=vss}
T {about 17 pF: with Rfilt a 40 MHz corner, so ripple at 148 MHz no longer reaches the outputs' common mode} 620 -230 0 0 0.2 0.2 {}
C {lab_wire.sym} 440 -260 0 0 {name=l3 sel=true lab=vddf}

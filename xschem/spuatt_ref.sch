v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spuatt_ref: refp and refn re-centred on the input common mode} 0 -800 0 0 0.5 0.5 {}
T {Common-mode sense} 40 -260 0 0 0.4 0.4 {}
T {Common-mode amplifier, drives rn} 660 -720 0 0 0.4 0.4 {}
T {Difference amplifier, drives rp} 1440 -720 0 0 0.4 0.4 {}
T {Compensation} 1000 -440 0 0 0.4 0.4 {}
T {Output stages} 1100 20 0 0 0.4 0.4 {}
T {rp sources} 2460 -720 0 0 0.4 0.4 {}
N 660 -560 820 -560 {lab=vdd}
N 820 -560 1620 -560 {lab=vdd}
N 1620 -560 2020 -560 {lab=vdd}
N 2020 -560 2260 -560 {lab=vdd}
N 2260 -560 2540 -560 {lab=vdd}
N 2540 -560 2620 -560 {lab=vdd}
N 2620 -560 2720 -560 {lab=vdd}
N 2720 -560 2820 -560 {lab=vdd}
N 2820 -560 2920 -560 {lab=vdd}
N 2920 -560 3020 -560 {lab=vdd}
N 3020 -560 3120 -560 {lab=vdd}
N 3120 -560 3220 -560 {lab=vdd}
N 3220 -560 3320 -560 {lab=vdd}
N 0 200 60 200 {lab=vss}
N 60 200 360 200 {lab=vss}
N 360 200 620 200 {lab=vss}
N 620 200 720 200 {lab=vss}
N 720 200 880 200 {lab=vss}
N 880 200 1000 200 {lab=vss}
N 1000 200 1120 200 {lab=vss}
N 1120 200 1520 200 {lab=vss}
N 1520 200 1680 200 {lab=vss}
N 1680 200 2180 200 {lab=vss}
N 2180 200 2240 200 {lab=vss}
N 2240 200 2320 200 {lab=vss}
N 2320 200 2360 200 {lab=vss}
C {iopin.sym} 660 -560 0 1 {name=p9 lab=vdd}
C {iopin.sym} 0 200 0 1 {name=p10 lab=vss}
C {ipin.sym} 100 -160 0 0 {name=p2 lab=inp}
N 100 -160 100 -130 {lab=inp}
C {sky130_fd_pr/res_high_po.sym} 100 -100 0 0 {name=Rsense_p W=1 L=61 mult=1 model=res_high_po spiceprefix=X}
T {20 kohm each side: the pins' Thevenin for vc} 110 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=Csense_p W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 100 -130 200 -130 {lab=inp}
N 100 -70 200 -70 {lab=vc}
N 100 -70 100 -10 {lab=vc}
C {sky130_fd_pr/res_high_po.sym} 100 20 0 0 {name=Rsense_n W=1 L=61 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 20 2 0 {name=Csense_n W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 1 pF, so vc and vm see the same impedance and vdd coupled through the input pair's gates stays common mode} -40 150 0 0 0.2 0.2 {}
N 100 -10 200 -10 {lab=vc}
N 100 50 200 50 {lab=inn}
C {ipin.sym} 100 80 0 0 {name=p3 lab=inn}
N 100 50 100 80 {lab=inn}
N 80 -100 60 -100 {lab=vss}
N 60 -100 60 20 {lab=vss}
N 80 20 60 20 {lab=vss}
N 60 20 60 200 {lab=vss}
N 200 -70 200 -40 {lab=vc}
N 200 -40 200 -10 {lab=vc}
N 200 -40 250 -40 {lab=vc}
N 250 -40 250 120 {lab=vc}
N 250 120 960 120 {lab=vc}
N 960 120 960 -300 {lab=vc}
N 960 -300 920 -300 {lab=vc}
C {ipin.sym} 400 -160 0 0 {name=p4 lab=rp}
N 400 -160 400 -130 {lab=rp}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=Rmid_p W=1 L=61 mult=1 model=res_high_po spiceprefix=X}
T {matched to Rsense_p, 5 uA across rp and rn} 410 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=Cmid_p W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 400 -130 500 -130 {lab=rp}
N 400 -70 500 -70 {lab=vm}
N 400 -70 400 -40 {lab=vm}
N 400 -40 400 -10 {lab=vm}
C {sky130_fd_pr/res_high_po.sym} 400 20 0 0 {name=Rmid_n W=1 L=61 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 20 2 0 {name=Cmid_n W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 400 -10 500 -10 {lab=vm}
N 400 50 500 50 {lab=rn}
C {ipin.sym} 400 80 0 0 {name=p5 lab=rn}
N 400 50 400 80 {lab=rn}
N 380 -100 360 -100 {lab=vss}
N 360 -100 360 20 {lab=vss}
N 380 20 360 20 {lab=vss}
N 360 20 360 200 {lab=vss}
N 400 -40 600 -40 {lab=vm}
N 600 -40 600 -300 {lab=vm}
N 600 -300 680 -300 {lab=vm}
C {ipin.sym} 600 -400 0 0 {name=p8 lab=vbp}
N 600 -400 640 -400 {lab=vbp}
C {sky130_fd_pr/res_high_po.sym} 640 -430 0 0 {name=Rfilter W=0.35 L=200 mult=1 model=res_high_po spiceprefix=X}
T {about 190 kohm} 480 -440 0 0 0.2 0.2 {}
N 620 -430 620 200 {lab=vss}
N 640 -460 780 -460 {lab=source_gate}
N 780 -460 780 -400 {lab=source_gate}
N 780 -460 1580 -460 {lab=source_gate}
N 1580 -460 1980 -460 {lab=source_gate}
N 1980 -460 2540 -460 {lab=source_gate}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Mtail_cm W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {a vbp unit, 10 uA} 850 -420 0 0 0.2 0.2 {}
N 820 -430 820 -560 {lab=vdd}
N 820 -400 840 -400 {lab=vdd}
N 840 -400 840 -430 {lab=vdd}
N 840 -430 820 -430 {lab=vdd}
N 820 -370 820 -350 {lab=tail_cm}
N 720 -350 820 -350 {lab=tail_cm}
N 820 -350 880 -350 {lab=tail_cm}
N 720 -350 720 -330 {lab=tail_cm}
N 880 -350 880 -330 {lab=tail_cm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=Min_vm W=240 L=8 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1920 um2 each: this pair's offset is the common-mode error, sigma about 0.35 mV} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 1 {name=Min_vc W=240 L=8 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt for tail room at ss, -40 C} 800 -330 0 0 0.2 0.2 {}
N 720 -300 740 -300 {lab=well}
N 740 -300 740 -500 {lab=well}
N 880 -300 860 -300 {lab=well}
N 860 -300 860 -500 {lab=well}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -150 0 1 {name=Mmirror_cm_a W=100 L=15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt in weak inversion sits at 0.40 V at fs, 125 C, which leaves the pair its room. 1500 um2 for the offset} 560 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -150 0 0 {name=Mmirror_cm_b W=100 L=15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 720 -270 720 -210 {lab=mirror_cm}
N 720 -210 720 -180 {lab=mirror_cm}
N 720 -210 760 -210 {lab=mirror_cm}
N 760 -210 760 -150 {lab=mirror_cm}
N 760 -150 840 -150 {lab=mirror_cm}
N 880 -270 880 -220 {lab=stage_cm}
N 880 -220 880 -180 {lab=stage_cm}
N 720 -150 700 -150 {lab=vss}
N 700 -150 700 -120 {lab=vss}
N 700 -120 720 -120 {lab=vss}
N 880 -150 900 -150 {lab=vss}
N 900 -150 900 -120 {lab=vss}
N 900 -120 880 -120 {lab=vss}
N 720 -120 720 200 {lab=vss}
N 880 -120 880 200 {lab=vss}
N 880 -220 1040 -220 {lab=stage_cm}
C {sky130_fd_pr/res_high_po.sym} 1040 -280 0 0 {name=Rzero_cm W=1 L=123 mult=1 model=res_high_po spiceprefix=X}
T {40 kohm, phase lead at the crossing. 30 kohm left 51 deg at fs, 125 C} 1060 -300 0 0 0.2 0.2 {}
N 1040 -250 1040 -220 {lab=stage_cm}
N 1040 -220 1040 -100 {lab=stage_cm}
N 1040 -100 1080 -100 {lab=stage_cm}
N 1020 -280 1000 -280 {lab=vss}
N 1000 -280 1000 200 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -280 0 0 {name=Cmiller_cm W=54 L=54 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 6 pF, so the rn loop crosses below the rp loop} 1220 -240 0 0 0.2 0.2 {}
N 1040 -310 1040 -340 {lab=zero_cm}
N 1040 -340 1200 -340 {lab=zero_cm}
N 1200 -340 1200 -310 {lab=zero_cm}
N 1200 -250 1200 -160 {lab=rnd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -100 0 0 {name=Mout_rn W=200 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sinks the string and master current, sized to sit at the mirror's V_gs at mid load} 1150 -60 0 0 0.2 0.2 {}
N 1120 -130 1120 -160 {lab=rnd}
N 1120 -160 1200 -160 {lab=rnd}
N 1200 -160 1300 -160 {lab=rnd}
C {opin.sym} 1300 -160 0 0 {name=p7 lab=rnd}
N 1120 -100 1140 -100 {lab=vss}
N 1140 -100 1140 -70 {lab=vss}
N 1140 -70 1120 -70 {lab=vss}
N 1120 -70 1120 200 {lab=vss}
T {Pair wells} 1000 -660 0 0 0.4 0.4 {}
N 740 -500 860 -500 {lab=well}
N 860 -500 1540 -500 {lab=well}
N 1540 -500 1660 -500 {lab=well}
N 1660 -500 1940 -500 {lab=well}
N 1940 -500 2060 -500 {lab=well}
N 2060 -500 2260 -500 {lab=well}
N 2260 -500 2360 -500 {lab=well}
C {sky130_fd_pr/res_high_po.sym} 2260 -530 0 0 {name=Rwell W=0.35 L=400 mult=1 model=res_high_po spiceprefix=X}
T {about 370 kohm: the wells carry no current, and on the tails the pairs leave saturation at ff and fs, 125 C} 1800 -640 0 0 0.2 0.2 {}
N 2240 -530 2240 200 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 -470 0 0 {name=Cwell W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 2 pF: the wells follow vdd only below 0.2 MHz, so vdd does not reach rp, rn, vc and vm through the gates} 2380 -520 0 0 0.2 0.2 {}
N 2360 -440 2360 200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=Mtail_diff1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one vbp unit} 1650 -420 0 0 0.2 0.2 {}
N 1580 -460 1580 -400 {lab=source_gate}
N 1620 -430 1620 -560 {lab=vdd}
N 1620 -400 1640 -400 {lab=vdd}
N 1640 -400 1640 -430 {lab=vdd}
N 1640 -430 1620 -430 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=Mtail_diff2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to Mtail_diff1} 2050 -420 0 0 0.2 0.2 {}
N 1980 -460 1980 -400 {lab=source_gate}
N 2020 -430 2020 -560 {lab=vdd}
N 2020 -400 2040 -400 {lab=vdd}
N 2040 -400 2040 -430 {lab=vdd}
N 2040 -430 2020 -430 {lab=vdd}
N 1620 -370 1620 -350 {lab=tail_diff1}
N 1520 -350 1620 -350 {lab=tail_diff1}
N 1620 -350 1680 -350 {lab=tail_diff1}
N 1520 -350 1520 -330 {lab=tail_diff1}
N 1680 -350 1680 -330 {lab=tail_diff1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=Min_rp W=160 L=8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1280 um2: this amplifier's offset moves only rp - rn, and 2 % is 4 mV} 1360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 1 {name=Min_refp W=160 L=8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1520 -300 1540 -300 {lab=well}
N 1540 -300 1540 -500 {lab=well}
N 1680 -300 1660 -300 {lab=well}
N 1660 -300 1660 -500 {lab=well}
C {lab_pin.sym} 1440 -300 0 1 {name=l1 lab=rp}
N 1440 -300 1480 -300 {lab=rp}
C {ipin.sym} 1760 -300 0 1 {name=p0 lab=refp}
N 1720 -300 1760 -300 {lab=refp}
C {ipin.sym} 1840 -300 0 0 {name=p1 lab=refn}
N 1840 -300 1880 -300 {lab=refn}
N 2020 -370 2020 -350 {lab=tail_diff2}
N 1920 -350 2020 -350 {lab=tail_diff2}
N 2020 -350 2080 -350 {lab=tail_diff2}
N 1920 -350 1920 -330 {lab=tail_diff2}
N 2080 -350 2080 -330 {lab=tail_diff2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=Min_refn W=160 L=8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {both pairs sit near balance, so rp - rn follows refp - refn whatever their curvature} 1840 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 1 {name=Min_rn W=160 L=8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1920 -300 1940 -300 {lab=well}
N 1940 -300 1940 -500 {lab=well}
N 2080 -300 2060 -300 {lab=well}
N 2060 -300 2060 -500 {lab=well}
C {lab_pin.sym} 2160 -300 0 0 {name=l2 lab=rn}
N 2120 -300 2160 -300 {lab=rn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -150 0 1 {name=Mmirror_diff_a W=100 L=15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {as Mmirror_cm, at twice its current} 1360 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -150 0 0 {name=Mmirror_diff_b W=100 L=15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1520 -270 1520 -240 {lab=mirror_diff}
N 1520 -240 1520 -210 {lab=mirror_diff}
N 1520 -210 1520 -180 {lab=mirror_diff}
N 1520 -210 1560 -210 {lab=mirror_diff}
N 1560 -210 1560 -150 {lab=mirror_diff}
N 1560 -150 1640 -150 {lab=mirror_diff}
N 1520 -240 1920 -240 {lab=mirror_diff}
N 1920 -240 1920 -270 {lab=mirror_diff}
N 1680 -270 1680 -220 {lab=stage_diff}
N 1680 -220 1680 -180 {lab=stage_diff}
N 1680 -220 2080 -220 {lab=stage_diff}
N 2080 -270 2080 -220 {lab=stage_diff}
N 1520 -150 1500 -150 {lab=vss}
N 1500 -150 1500 -120 {lab=vss}
N 1500 -120 1520 -120 {lab=vss}
N 1680 -150 1700 -150 {lab=vss}
N 1700 -150 1700 -120 {lab=vss}
N 1700 -120 1680 -120 {lab=vss}
N 1520 -120 1520 200 {lab=vss}
N 1680 -120 1680 200 {lab=vss}
N 2080 -220 2200 -220 {lab=stage_diff}
C {sky130_fd_pr/res_high_po.sym} 2200 -280 0 0 {name=Rzero_diff W=1 L=69 mult=1 model=res_high_po spiceprefix=X}
T {22.5 kohm, see below} 2220 -300 0 0 0.2 0.2 {}
N 2200 -250 2200 -220 {lab=stage_diff}
N 2200 -220 2200 -100 {lab=stage_diff}
N 2200 -100 2280 -100 {lab=stage_diff}
N 2180 -280 2180 200 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -280 0 0 {name=Cmiller_diff W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 3.5 pF} 2420 -240 0 0 0.2 0.2 {}
N 2200 -310 2200 -340 {lab=zero_diff}
N 2200 -340 2400 -340 {lab=zero_diff}
N 2400 -340 2400 -310 {lab=zero_diff}
N 2400 -250 2400 -160 {lab=rpd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -100 0 0 {name=Mout_rp W=64 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {takes what the sources give beyond the load, sized like Mout_rn} 2350 -60 0 0 0.2 0.2 {}
N 2320 -130 2320 -160 {lab=rpd}
N 2320 -160 2400 -160 {lab=rpd}
N 2400 -160 2500 -160 {lab=rpd}
C {opin.sym} 2500 -160 0 0 {name=p6 lab=rpd}
N 2500 -160 2620 -160 {lab=rpd}
N 2620 -160 2620 -330 {lab=rpd}
N 2320 -100 2340 -100 {lab=vss}
N 2340 -100 2340 -70 {lab=vss}
N 2340 -70 2320 -70 {lab=vss}
N 2320 -70 2320 200 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -510 2 0 {name=Cfilter W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 2 pF to vdd: above 0.4 MHz the tails' and sources' V_sg holds where vbp does not follow vdd} 2560 -640 0 0 0.2 0.2 {}
N 2540 -480 2540 -460 {lab=source_gate}
N 2540 -540 2540 -560 {lab=vdd}
N 2540 -460 2580 -460 {lab=source_gate}
N 2580 -460 2680 -460 {lab=source_gate}
N 2680 -460 2780 -460 {lab=source_gate}
N 2780 -460 2880 -460 {lab=source_gate}
N 2880 -460 2980 -460 {lab=source_gate}
N 2980 -460 3080 -460 {lab=source_gate}
N 3080 -460 3180 -460 {lab=source_gate}
N 3180 -460 3280 -460 {lab=source_gate}
N 2620 -330 2720 -330 {lab=rpd}
N 2720 -330 2820 -330 {lab=rpd}
N 2820 -330 2920 -330 {lab=rpd}
N 2920 -330 3020 -330 {lab=rpd}
N 3020 -330 3120 -330 {lab=rpd}
N 3120 -330 3220 -330 {lab=rpd}
N 3220 -330 3320 -330 {lab=rpd}
T {eight vbp units, 80 uA: the largest load, ff at 125 C, takes about 60 uA} 2600 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=Msource1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2580 -460 2580 -400 {lab=source_gate}
N 2620 -430 2620 -560 {lab=vdd}
N 2620 -400 2640 -400 {lab=vdd}
N 2640 -400 2640 -430 {lab=vdd}
N 2640 -430 2620 -430 {lab=vdd}
N 2620 -370 2620 -330 {lab=rpd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=Msource2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2680 -460 2680 -400 {lab=source_gate}
N 2720 -430 2720 -560 {lab=vdd}
N 2720 -400 2740 -400 {lab=vdd}
N 2740 -400 2740 -430 {lab=vdd}
N 2740 -430 2720 -430 {lab=vdd}
N 2720 -370 2720 -330 {lab=rpd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=Msource3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2780 -460 2780 -400 {lab=source_gate}
N 2820 -430 2820 -560 {lab=vdd}
N 2820 -400 2840 -400 {lab=vdd}
N 2840 -400 2840 -430 {lab=vdd}
N 2840 -430 2820 -430 {lab=vdd}
N 2820 -370 2820 -330 {lab=rpd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -400 0 0 {name=Msource4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2880 -460 2880 -400 {lab=source_gate}
N 2920 -430 2920 -560 {lab=vdd}
N 2920 -400 2940 -400 {lab=vdd}
N 2940 -400 2940 -430 {lab=vdd}
N 2940 -430 2920 -430 {lab=vdd}
N 2920 -370 2920 -330 {lab=rpd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=Msource5 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2980 -460 2980 -400 {lab=source_gate}
N 3020 -430 3020 -560 {lab=vdd}
N 3020 -400 3040 -400 {lab=vdd}
N 3040 -400 3040 -430 {lab=vdd}
N 3040 -430 3020 -430 {lab=vdd}
N 3020 -370 3020 -330 {lab=rpd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=Msource6 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3080 -460 3080 -400 {lab=source_gate}
N 3120 -430 3120 -560 {lab=vdd}
N 3120 -400 3140 -400 {lab=vdd}
N 3140 -400 3140 -430 {lab=vdd}
N 3140 -430 3120 -430 {lab=vdd}
N 3120 -370 3120 -330 {lab=rpd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=Msource7 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3180 -460 3180 -400 {lab=source_gate}
N 3220 -430 3220 -560 {lab=vdd}
N 3220 -400 3240 -400 {lab=vdd}
N 3240 -400 3240 -430 {lab=vdd}
N 3240 -430 3220 -430 {lab=vdd}
N 3220 -370 3220 -330 {lab=rpd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -400 0 0 {name=Msource8 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3280 -460 3280 -400 {lab=source_gate}
N 3320 -430 3320 -560 {lab=vdd}
N 3320 -400 3340 -400 {lab=vdd}
N 3340 -400 3340 -430 {lab=vdd}
N 3340 -430 3320 -430 {lab=vdd}
N 3320 -370 3320 -330 {lab=rpd}
T {rp loop compensation: with the 34 kohm tap string rp carries less load, and at 30 kohm and 3 pF the loop's gain above the zero
sat at 0 dB from 4 to 10 MHz, so it crossed at 14.7 MHz with 49.4 deg (ref_loop, ss, -40 C, code 0). 22.5 kohm and 3.5 pF keep
that shelf under 1 with the zero near where it was (79 against 87 ns): 55.2 deg at worst (fs, 125 C), 52.1 deg with ibias at 12 uA} 1700 260 0 0 0.2 0.2 {}

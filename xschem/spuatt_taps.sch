v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spuatt_taps: logarithmic tap string, four-step sub-strings and the tap multiplexers} -2400 -1000 0 0 0.4 0.4 {}
T {Pins} -2400 -900 0 0 0.3 0.3 {}
T {Code inverters} 100 -900 0 0 0.3 0.3 {}
T {String} -2000 -40 0 0 0.3 0.3 {}
T {Sub-strings} -700 -40 0 0 0.3 0.3 {}
T {Upper tap multiplexer} 1500 -40 0 0 0.3 0.3 {}
T {Lower tap multiplexer} 1500 560 0 0 0.3 0.3 {}
T {Decoupling} 2980 -40 0 0 0.3 0.3 {}
T {Wire loads} 100 -360 0 0 0.3 0.3 {}
C {ipin.sym} -2380 -840 0 0 {name=p0 lab=refp}
C {ipin.sym} -2380 -800 0 0 {name=p1 lab=refn}
C {ipin.sym} -2380 -760 0 0 {name=p2 lab=b2}
C {ipin.sym} -2380 -720 0 0 {name=p3 lab=b1}
C {ipin.sym} -2380 -680 0 0 {name=p4 lab=b0}
C {ipin.sym} -2380 -640 0 0 {name=p9 lab=f1}
C {ipin.sym} -2380 -600 0 0 {name=p10 lab=f0}
C {opin.sym} -2300 -560 0 0 {name=p5 lab=tapp}
C {opin.sym} -2300 -520 0 0 {name=p6 lab=tapn}
C {iopin.sym} -2380 -880 0 1 {name=p7 lab=vdd}
C {iopin.sym} -2380 -440 0 1 {name=p8 lab=vss}
T {b2 b1 b0 f1 f0 at 0 or vdd: code 4k + f, b2 the MSB} -2400 -480 0 0 0.2 0.2 {}
N -2380 -880 1800 -880 {lab=vdd}
N -2380 -440 1800 -440 {lab=vss}
N 220 -880 220 -810 {lab=vdd}
N 220 -750 220 -670 {lab=b2b}
N 220 -710 300 -710 {lab=b2b}
N 220 -610 220 -440 {lab=vss}
N 180 -780 180 -640 {lab=b2}
N 180 -710 120 -710 {lab=b2}
C {sky130_fd_pr/pfet_01v8.sym} 200 -780 0 0 {name=Minvb2p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -780 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -640 0 0 {name=Minvb2n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -640 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 120 -710 0 0 {name=l3 lab=b2}
C {lab_pin.sym} 300 -710 0 1 {name=l4 lab=b2b}
T {minimum NMOS, twice the PMOS: edges need only be well under the tap settling} 100 -580 0 0 0.2 0.2 {}
N 520 -880 520 -810 {lab=vdd}
N 520 -750 520 -670 {lab=b1b}
N 520 -710 600 -710 {lab=b1b}
N 520 -610 520 -440 {lab=vss}
N 480 -780 480 -640 {lab=b1}
N 480 -710 420 -710 {lab=b1}
C {sky130_fd_pr/pfet_01v8.sym} 500 -780 0 0 {name=Minvb1p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -780 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -640 0 0 {name=Minvb1n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -640 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 420 -710 0 0 {name=l7 lab=b1}
C {lab_pin.sym} 600 -710 0 1 {name=l8 lab=b1b}
N 820 -880 820 -810 {lab=vdd}
N 820 -750 820 -670 {lab=b0b}
N 820 -710 900 -710 {lab=b0b}
N 820 -610 820 -440 {lab=vss}
N 780 -780 780 -640 {lab=b0}
N 780 -710 720 -710 {lab=b0}
C {sky130_fd_pr/pfet_01v8.sym} 800 -780 0 0 {name=Minvb0p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -780 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -640 0 0 {name=Minvb0n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -640 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 720 -710 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 900 -710 0 1 {name=l12 lab=b0b}
N 1120 -880 1120 -810 {lab=vdd}
N 1120 -750 1120 -670 {lab=f1b}
N 1120 -710 1200 -710 {lab=f1b}
N 1120 -610 1120 -440 {lab=vss}
N 1080 -780 1080 -640 {lab=f1}
N 1080 -710 1020 -710 {lab=f1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -780 0 0 {name=Minvf1p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -780 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -640 0 0 {name=Minvf1n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -640 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1020 -710 0 0 {name=l15 lab=f1}
C {lab_pin.sym} 1200 -710 0 1 {name=l16 lab=f1b}
N 1420 -880 1420 -810 {lab=vdd}
N 1420 -750 1420 -670 {lab=f0b}
N 1420 -710 1500 -710 {lab=f0b}
N 1420 -610 1420 -440 {lab=vss}
N 1380 -780 1380 -640 {lab=f0}
N 1380 -710 1320 -710 {lab=f0}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -780 0 0 {name=Minvf0p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -780 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -640 0 0 {name=Minvf0n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -640 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1320 -710 0 0 {name=l19 lab=f0}
C {lab_pin.sym} 1500 -710 0 1 {name=l20 lab=f0b}
N 200 -300 200 -260 {lab=b2,b1,b0,f1,f0,b2b,b1b,b0b,f1b,f0b}
N 200 -200 200 -160 {lab=vss}
C {capa.sym} 200 -230 0 0 {name=Cw_code[0:9] value=10f}
C {lab_pin.sym} 200 -300 0 0 {name=l21 lab=b2,b1,b0,f1,f0,b2b,b1b,b0b,f1b,f0b}
C {lab_pin.sym} 200 -160 0 0 {name=l22 lab=vss}
T {estimated wire load on each code line} 240 -240 0 0 0.2 0.2 {}
N -1900 40 -1900 170 {lab=refp,s[1:265]}
N -1900 230 -1900 360 {lab=s[1:265],refn}
C {sky130_fd_pr/res_high_po.sym} -1900 200 0 0 {name=Rstring[1:266] W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} -1900 40 0 0 {name=l23 lab=refp,s[1:265]}
C {lab_pin.sym} -1900 360 0 0 {name=l24 lab=s[1:265],refn}
C {lab_pin.sym} -1920 200 0 0 {name=l25 lab=vss}
T {N = 266 units of the arms' cell, 34.0 kohm. Node s[i] lies i units below refp} -2400 1000 0 0 0.2 0.2 {}
T {Coarse taps from tools/tap_string.py, pair k at -(4 + k) dB, pair 8 at -12 dB:} -2400 1030 0 0 0.2 0.2 {}
T {upper s[51 59 67 74 80 85 90 95 99], lower s[215 206 199 192 186 180 175 171 167]} -2400 1060 0 0 0.2 0.2 {}
T {Rounding at most 0.027 dB a code and 0.029 dB a step} -2400 1090 0 0 0.2 0.2 {}
N -200 100 -200 170 {lab=s[51],pu[1:3],s[59],pu[5:7],s[67],pu[9:11],s[74],pu[13:15],s[80],pu[17:19],s[85],pu[21:23],s[90],pu[25:27],s[95],pu[29:31]}
N -200 230 -200 300 {lab=pu[1:3],s[59],pu[5:7],s[67],pu[9:11],s[74],pu[13:15],s[80],pu[17:19],s[85],pu[21:23],s[90],pu[25:27],s[95],pu[29:31],s[99]}
C {sky130_fd_pr/res_high_po.sym} -200 200 0 0 {name=Rsubu[0:31] W=1.41 L=48 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} -200 100 0 0 {name=l26 lab=s[51],pu[1:3],s[59],pu[5:7],s[67],pu[9:11],s[74],pu[13:15],s[80],pu[17:19],s[85],pu[21:23],s[90],pu[25:27],s[95],pu[29:31]}
C {lab_pin.sym} -200 300 0 0 {name=l27 lab=pu[1:3],s[59],pu[5:7],s[67],pu[9:11],s[74],pu[13:15],s[80],pu[17:19],s[85],pu[21:23],s[90],pu[25:27],s[95],pu[29:31],s[99]}
C {lab_pin.sym} -220 200 0 0 {name=l28 lab=vss}
N -200 700 -200 770 {lab=s[215],pl[1:3],s[206],pl[5:7],s[199],pl[9:11],s[192],pl[13:15],s[186],pl[17:19],s[180],pl[21:23],s[175],pl[25:27],s[171],pl[29:31]}
N -200 830 -200 900 {lab=pl[1:3],s[206],pl[5:7],s[199],pl[9:11],s[192],pl[13:15],s[186],pl[17:19],s[180],pl[21:23],s[175],pl[25:27],s[171],pl[29:31],s[167]}
C {sky130_fd_pr/res_high_po.sym} -200 800 0 0 {name=Rsubl[0:31] W=1.41 L=48 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} -200 700 0 0 {name=l29 lab=s[215],pl[1:3],s[206],pl[5:7],s[199],pl[9:11],s[192],pl[13:15],s[186],pl[17:19],s[180],pl[21:23],s[175],pl[25:27],s[171],pl[29:31]}
C {lab_pin.sym} -200 900 0 0 {name=l30 lab=pl[1:3],s[206],pl[5:7],s[199],pl[9:11],s[192],pl[13:15],s[186],pl[17:19],s[180],pl[21:23],s[175],pl[25:27],s[171],pl[29:31],s[167]}
C {lab_pin.sym} -220 800 0 0 {name=l31 lab=vss}
T {Four pieces of 86.6 units (1.41/48) across each neighbouring} -1700 420 0 0 0.2 0.2 {}
T {pair of taps: node pu[4k + f] is code 4k + f. The pieces load} -1700 450 0 0 0.2 0.2 {}
T {their segment by about 1 %, which the tap positions count,} -1700 480 0 0 0.2 0.2 {}
T {and the positions hold for 15 % of spread in the piece} -1700 510 0 0 0.2 0.2 {}
N 1520 60 1520 170 {lab=s[51],pu[2],s[59],pu[6],s[67],pu[10],s[74],pu[14],s[80],pu[18],s[85],pu[22],s[90],pu[26],s[95],pu[30]}
N 1640 120 1640 170 {lab=pu[1:31:2]}
N 1520 230 1520 260 {lab=mu1[0:15]}
N 1520 260 1640 260 {lab=mu1[0:15]}
N 1640 230 1640 260 {lab=mu1[0:15]}
N 1640 260 1700 260 {lab=mu1[0:15]}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mu1e[0:15] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 200 0 0 {name=Mu1o[0:15] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 60 0 0 {name=l32 lab=s[51],pu[2],s[59],pu[6],s[67],pu[10],s[74],pu[14],s[80],pu[18],s[85],pu[22],s[90],pu[26],s[95],pu[30]}
C {lab_pin.sym} 1640 120 0 1 {name=l33 lab=pu[1:31:2]}
C {lab_pin.sym} 1480 200 0 0 {name=l34 lab=f0b}
C {lab_pin.sym} 1600 200 0 0 {name=l35 lab=f0}
C {lab_pin.sym} 1520 200 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1640 200 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1700 260 0 1 {name=l38 lab=mu1[0:15]}
N 1820 140 1820 170 {lab=mu1[0:14:2]}
N 1940 140 1940 170 {lab=mu1[1:15:2]}
N 1820 230 1820 260 {lab=mu2[0:7]}
N 1820 260 1940 260 {lab=mu2[0:7]}
N 1940 230 1940 260 {lab=mu2[0:7]}
N 1940 260 2000 260 {lab=mu2[0:7]}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mu2e[0:7] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=Mu2o[0:7] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 140 3 0 {name=l39 lab=mu1[0:14:2]}
C {lab_pin.sym} 1940 140 3 0 {name=l40 lab=mu1[1:15:2]}
C {lab_pin.sym} 1780 200 0 0 {name=l41 lab=f1b}
C {lab_pin.sym} 1900 200 0 0 {name=l42 lab=f1}
C {lab_pin.sym} 1820 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1940 200 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2000 260 0 1 {name=l45 lab=mu2[0:7]}
N 2120 140 2120 170 {lab=mu2[0:6:2]}
N 2240 140 2240 170 {lab=mu2[1:7:2]}
N 2120 230 2120 260 {lab=mu3[0:3]}
N 2120 260 2240 260 {lab=mu3[0:3]}
N 2240 230 2240 260 {lab=mu3[0:3]}
N 2240 260 2300 260 {lab=mu3[0:3]}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=Mu3e[0:3] W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 200 0 0 {name=Mu3o[0:3] W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 140 3 0 {name=l46 lab=mu2[0:6:2]}
C {lab_pin.sym} 2240 140 3 0 {name=l47 lab=mu2[1:7:2]}
C {lab_pin.sym} 2080 200 0 0 {name=l48 lab=b0b}
C {lab_pin.sym} 2200 200 0 0 {name=l49 lab=b0}
C {lab_pin.sym} 2120 200 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2240 200 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2300 260 0 1 {name=l52 lab=mu3[0:3]}
N 2420 140 2420 170 {lab=mu3[0:2:2]}
N 2540 140 2540 170 {lab=mu3[1:3:2]}
N 2420 230 2420 260 {lab=mu4[0:1]}
N 2420 260 2540 260 {lab=mu4[0:1]}
N 2540 230 2540 260 {lab=mu4[0:1]}
N 2540 260 2600 260 {lab=mu4[0:1]}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Mu4e[0:1] W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 200 0 0 {name=Mu4o[0:1] W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 140 3 0 {name=l53 lab=mu3[0:2:2]}
C {lab_pin.sym} 2540 140 3 0 {name=l54 lab=mu3[1:3:2]}
C {lab_pin.sym} 2380 200 0 0 {name=l55 lab=b1b}
C {lab_pin.sym} 2500 200 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 2420 200 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2540 200 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2600 260 0 1 {name=l59 lab=mu4[0:1]}
N 2720 140 2720 170 {lab=mu4[0]}
N 2840 140 2840 170 {lab=mu4[1]}
N 2720 230 2720 260 {lab=tapp}
N 2720 260 2840 260 {lab=tapp}
N 2840 230 2840 260 {lab=tapp}
N 2840 260 3000 260 {lab=tapp}
N 3000 260 3120 260 {lab=tapp}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=Mu5e W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 200 0 0 {name=Mu5o W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 140 3 0 {name=l60 lab=mu4[0]}
C {lab_pin.sym} 2840 140 3 0 {name=l61 lab=mu4[1]}
C {lab_pin.sym} 2680 200 0 0 {name=l62 lab=b2b}
C {lab_pin.sym} 2800 200 0 0 {name=l63 lab=b2}
C {lab_pin.sym} 2720 200 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2840 200 0 1 {name=l65 lab=vss}
T {NMOS only: W = 16 is about 110 ohm at ss, 1.62 V, 125 C. A PMOS half would see V_sg of 0.36 V at most and never conduct} 1500 320 0 0 0.2 0.2 {}
T {f0 and f1 levels at W = 2: half their gates sit at vdd and couple its ripple into the string. With W = 16 there the common mode} 1500 380 0 0 0.2 0.2 {}
T {of rp and rn against vdd was -23.8 to -27.6 dB, against -28.5 to -32.0 dB at W = 2 (ref_dc, tt). Each is about 0.9 kohm, small beside a piece} 1500 410 0 0 0.2 0.2 {}
T {Leaf 4k + f of the first level is the node of code 4k + f; the levels decode f0, f1, b0, b1, b2 in turn} 1500 350 0 0 0.2 0.2 {}
N 1520 660 1520 770 {lab=s[215],pl[2],s[206],pl[6],s[199],pl[10],s[192],pl[14],s[186],pl[18],s[180],pl[22],s[175],pl[26],s[171],pl[30]}
N 1640 720 1640 770 {lab=pl[1:31:2]}
N 1520 830 1520 860 {lab=ml1[0:15]}
N 1520 860 1640 860 {lab=ml1[0:15]}
N 1640 830 1640 860 {lab=ml1[0:15]}
N 1640 860 1700 860 {lab=ml1[0:15]}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=Ml1e[0:15] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 800 0 0 {name=Ml1o[0:15] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 660 0 0 {name=l66 lab=s[215],pl[2],s[206],pl[6],s[199],pl[10],s[192],pl[14],s[186],pl[18],s[180],pl[22],s[175],pl[26],s[171],pl[30]}
C {lab_pin.sym} 1640 720 0 1 {name=l67 lab=pl[1:31:2]}
C {lab_pin.sym} 1480 800 0 0 {name=l68 lab=f0b}
C {lab_pin.sym} 1600 800 0 0 {name=l69 lab=f0}
C {lab_pin.sym} 1520 800 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1640 800 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1700 860 0 1 {name=l72 lab=ml1[0:15]}
N 1820 740 1820 770 {lab=ml1[0:14:2]}
N 1940 740 1940 770 {lab=ml1[1:15:2]}
N 1820 830 1820 860 {lab=ml2[0:7]}
N 1820 860 1940 860 {lab=ml2[0:7]}
N 1940 830 1940 860 {lab=ml2[0:7]}
N 1940 860 2000 860 {lab=ml2[0:7]}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=Ml2e[0:7] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=Ml2o[0:7] W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 740 3 0 {name=l73 lab=ml1[0:14:2]}
C {lab_pin.sym} 1940 740 3 0 {name=l74 lab=ml1[1:15:2]}
C {lab_pin.sym} 1780 800 0 0 {name=l75 lab=f1b}
C {lab_pin.sym} 1900 800 0 0 {name=l76 lab=f1}
C {lab_pin.sym} 1820 800 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1940 800 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2000 860 0 1 {name=l79 lab=ml2[0:7]}
N 2120 740 2120 770 {lab=ml2[0:6:2]}
N 2240 740 2240 770 {lab=ml2[1:7:2]}
N 2120 830 2120 860 {lab=ml3[0:3]}
N 2120 860 2240 860 {lab=ml3[0:3]}
N 2240 830 2240 860 {lab=ml3[0:3]}
N 2240 860 2300 860 {lab=ml3[0:3]}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=Ml3e[0:3] W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 800 0 0 {name=Ml3o[0:3] W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 740 3 0 {name=l80 lab=ml2[0:6:2]}
C {lab_pin.sym} 2240 740 3 0 {name=l81 lab=ml2[1:7:2]}
C {lab_pin.sym} 2080 800 0 0 {name=l82 lab=b0b}
C {lab_pin.sym} 2200 800 0 0 {name=l83 lab=b0}
C {lab_pin.sym} 2120 800 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2240 800 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2300 860 0 1 {name=l86 lab=ml3[0:3]}
N 2420 740 2420 770 {lab=ml3[0:2:2]}
N 2540 740 2540 770 {lab=ml3[1:3:2]}
N 2420 830 2420 860 {lab=ml4[0:1]}
N 2420 860 2540 860 {lab=ml4[0:1]}
N 2540 830 2540 860 {lab=ml4[0:1]}
N 2540 860 2600 860 {lab=ml4[0:1]}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=Ml4e[0:1] W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 800 0 0 {name=Ml4o[0:1] W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 740 3 0 {name=l87 lab=ml3[0:2:2]}
C {lab_pin.sym} 2540 740 3 0 {name=l88 lab=ml3[1:3:2]}
C {lab_pin.sym} 2380 800 0 0 {name=l89 lab=b1b}
C {lab_pin.sym} 2500 800 0 0 {name=l90 lab=b1}
C {lab_pin.sym} 2420 800 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2540 800 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2600 860 0 1 {name=l93 lab=ml4[0:1]}
N 2720 740 2720 770 {lab=ml4[0]}
N 2840 740 2840 770 {lab=ml4[1]}
N 2720 830 2720 860 {lab=tapn}
N 2720 860 2840 860 {lab=tapn}
N 2840 830 2840 860 {lab=tapn}
N 2840 860 3000 860 {lab=tapn}
N 3000 860 3120 860 {lab=tapn}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=Ml5e W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 800 0 0 {name=Ml5o W=16 L=0.15 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 740 3 0 {name=l94 lab=ml4[0]}
C {lab_pin.sym} 2840 740 3 0 {name=l95 lab=ml4[1]}
C {lab_pin.sym} 2680 800 0 0 {name=l96 lab=b2b}
C {lab_pin.sym} 2800 800 0 0 {name=l97 lab=b2}
C {lab_pin.sym} 2720 800 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2840 800 0 1 {name=l99 lab=vss}
N 3000 260 3000 370 {lab=tapp}
N 3000 430 3000 500 {lab=vss}
N 3120 260 3120 370 {lab=tapp}
N 3120 430 3120 500 {lab=vss}
N 3000 500 3120 500 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 400 0 0 {name=Ctapp[0:9] W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {capa.sym} 3120 400 0 0 {name=Cw_tapp value=20f}
C {lab_pin.sym} 3120 260 0 1 {name=l100 lab=tapp}
C {lab_pin.sym} 3120 500 0 1 {name=l101 lab=vss}
N 3000 860 3000 970 {lab=tapn}
N 3000 1030 3000 1100 {lab=vss}
N 3120 860 3120 970 {lab=tapn}
N 3120 1030 3120 1100 {lab=vss}
N 3000 1100 3120 1100 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1000 0 0 {name=Ctapn[0:9] W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {capa.sym} 3120 1000 0 0 {name=Cw_tapn value=20f}
C {lab_pin.sym} 3120 860 0 1 {name=l102 lab=tapn}
C {lab_pin.sym} 3120 1100 0 1 {name=l103 lab=vss}
T {10 plates a side, about 8.1 pF: swamp the EA tail coupling. 14 left 0.070 dB at code 31 after 1 us (settling, fs, 125 C, 8 uA), 10 leave 0.053 dB} 2980 1140 0 0 0.2 0.2 {}
T {estimated wire load} 3160 420 0 0 0.2 0.2 {}
T {estimated wire load} 3160 1020 0 0 0.2 0.2 {}

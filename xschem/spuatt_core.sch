v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spuatt_core: slave and master dividers} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=inn}
C {opin.sym} -200 80 0 0 {name=p2 lab=dp}
C {opin.sym} -200 120 0 0 {name=p3 lab=dn}
C {ipin.sym} -200 160 0 0 {name=p4 lab=refp}
C {ipin.sym} -200 200 0 0 {name=p5 lab=refn}
C {opin.sym} -200 240 0 0 {name=p6 lab=mp}
C {opin.sym} -200 280 0 0 {name=p7 lab=mn}
C {ipin.sym} -200 320 0 0 {name=p8 lab=vg}
C {iopin.sym} -200 360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=Rsp0 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=sp_1}
C {lab_pin.sym} 180 0 0 1 {name=l3 lab=vss}
T {arm, 16 units in series} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=Rsp1 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l4 lab=sp_1}
C {lab_pin.sym} 560 30 0 0 {name=l5 lab=sp_2}
C {lab_pin.sym} 540 0 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=Rsp2 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l7 lab=sp_2}
C {lab_pin.sym} 920 30 0 0 {name=l8 lab=sp_3}
C {lab_pin.sym} 900 0 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=Rsp3 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l10 lab=sp_3}
C {lab_pin.sym} 1280 30 0 0 {name=l11 lab=sp_4}
C {lab_pin.sym} 1260 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 0 0 0 {name=Rsp4 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 0 {name=l13 lab=sp_4}
C {lab_pin.sym} 1640 30 0 0 {name=l14 lab=sp_5}
C {lab_pin.sym} 1620 0 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=Rsp5 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l16 lab=sp_5}
C {lab_pin.sym} 2000 30 0 0 {name=l17 lab=sp_6}
C {lab_pin.sym} 1980 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 0 0 0 {name=Rsp6 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l19 lab=sp_6}
C {lab_pin.sym} 2360 30 0 0 {name=l20 lab=sp_7}
C {lab_pin.sym} 2340 0 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 0 0 0 {name=Rsp7 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l22 lab=sp_7}
C {lab_pin.sym} 2720 30 0 0 {name=l23 lab=sp_8}
C {lab_pin.sym} 2700 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 240 0 0 {name=Rsp8 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 210 0 0 {name=l25 lab=sp_8}
C {lab_pin.sym} 200 270 0 0 {name=l26 lab=sp_9}
C {lab_pin.sym} 180 240 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 240 0 0 {name=Rsp9 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 210 0 0 {name=l28 lab=sp_9}
C {lab_pin.sym} 560 270 0 0 {name=l29 lab=sp_10}
C {lab_pin.sym} 540 240 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 240 0 0 {name=Rsp10 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l31 lab=sp_10}
C {lab_pin.sym} 920 270 0 0 {name=l32 lab=sp_11}
C {lab_pin.sym} 900 240 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 240 0 0 {name=Rsp11 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 210 0 0 {name=l34 lab=sp_11}
C {lab_pin.sym} 1280 270 0 0 {name=l35 lab=sp_12}
C {lab_pin.sym} 1260 240 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 240 0 0 {name=Rsp12 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1640 210 0 0 {name=l37 lab=sp_12}
C {lab_pin.sym} 1640 270 0 0 {name=l38 lab=sp_13}
C {lab_pin.sym} 1620 240 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 240 0 0 {name=Rsp13 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2000 210 0 0 {name=l40 lab=sp_13}
C {lab_pin.sym} 2000 270 0 0 {name=l41 lab=sp_14}
C {lab_pin.sym} 1980 240 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 240 0 0 {name=Rsp14 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 210 0 0 {name=l43 lab=sp_14}
C {lab_pin.sym} 2360 270 0 0 {name=l44 lab=sp_15}
C {lab_pin.sym} 2340 240 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 240 0 0 {name=Rsp15 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 210 0 0 {name=l46 lab=sp_15}
C {lab_pin.sym} 2720 270 0 0 {name=l47 lab=dp}
C {lab_pin.sym} 2700 240 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=Rsn0 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l49 lab=inn}
C {lab_pin.sym} 200 510 0 0 {name=l50 lab=sn_1}
C {lab_pin.sym} 180 480 0 1 {name=l51 lab=vss}
T {arm, 16 units in series} 240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 480 0 0 {name=Rsn1 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 450 0 0 {name=l52 lab=sn_1}
C {lab_pin.sym} 560 510 0 0 {name=l53 lab=sn_2}
C {lab_pin.sym} 540 480 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 480 0 0 {name=Rsn2 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 920 450 0 0 {name=l55 lab=sn_2}
C {lab_pin.sym} 920 510 0 0 {name=l56 lab=sn_3}
C {lab_pin.sym} 900 480 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 480 0 0 {name=Rsn3 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l58 lab=sn_3}
C {lab_pin.sym} 1280 510 0 0 {name=l59 lab=sn_4}
C {lab_pin.sym} 1260 480 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 480 0 0 {name=Rsn4 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1640 450 0 0 {name=l61 lab=sn_4}
C {lab_pin.sym} 1640 510 0 0 {name=l62 lab=sn_5}
C {lab_pin.sym} 1620 480 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 480 0 0 {name=Rsn5 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2000 450 0 0 {name=l64 lab=sn_5}
C {lab_pin.sym} 2000 510 0 0 {name=l65 lab=sn_6}
C {lab_pin.sym} 1980 480 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 480 0 0 {name=Rsn6 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 450 0 0 {name=l67 lab=sn_6}
C {lab_pin.sym} 2360 510 0 0 {name=l68 lab=sn_7}
C {lab_pin.sym} 2340 480 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 480 0 0 {name=Rsn7 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 450 0 0 {name=l70 lab=sn_7}
C {lab_pin.sym} 2720 510 0 0 {name=l71 lab=sn_8}
C {lab_pin.sym} 2700 480 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 720 0 0 {name=Rsn8 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l73 lab=sn_8}
C {lab_pin.sym} 200 750 0 0 {name=l74 lab=sn_9}
C {lab_pin.sym} 180 720 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 720 0 0 {name=Rsn9 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 690 0 0 {name=l76 lab=sn_9}
C {lab_pin.sym} 560 750 0 0 {name=l77 lab=sn_10}
C {lab_pin.sym} 540 720 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 720 0 0 {name=Rsn10 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l79 lab=sn_10}
C {lab_pin.sym} 920 750 0 0 {name=l80 lab=sn_11}
C {lab_pin.sym} 900 720 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 720 0 0 {name=Rsn11 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 690 0 0 {name=l82 lab=sn_11}
C {lab_pin.sym} 1280 750 0 0 {name=l83 lab=sn_12}
C {lab_pin.sym} 1260 720 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 720 0 0 {name=Rsn12 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1640 690 0 0 {name=l85 lab=sn_12}
C {lab_pin.sym} 1640 750 0 0 {name=l86 lab=sn_13}
C {lab_pin.sym} 1620 720 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 720 0 0 {name=Rsn13 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2000 690 0 0 {name=l88 lab=sn_13}
C {lab_pin.sym} 2000 750 0 0 {name=l89 lab=sn_14}
C {lab_pin.sym} 1980 720 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 720 0 0 {name=Rsn14 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 690 0 0 {name=l91 lab=sn_14}
C {lab_pin.sym} 2360 750 0 0 {name=l92 lab=sn_15}
C {lab_pin.sym} 2340 720 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 720 0 0 {name=Rsn15 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 690 0 0 {name=l94 lab=sn_15}
C {lab_pin.sym} 2720 750 0 0 {name=l95 lab=dn}
C {lab_pin.sym} 2700 720 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 960 0 0 {name=Ms W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l97 lab=dp}
C {lab_pin.sym} 180 960 0 1 {name=l98 lab=vg}
C {lab_pin.sym} 220 990 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 220 960 0 0 {name=l100 lab=vss}
T {triode. W/L 8 keeps vg at 1.28 V or less at 1.62 V (10/2 needed 1.62 V). Four fingers, two each side of the centroid} 240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 960 0 0 {name=Rmp0 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 930 0 0 {name=l101 lab=refp}
C {lab_pin.sym} 560 990 0 0 {name=l102 lab=mp_1}
C {lab_pin.sym} 540 960 0 1 {name=l103 lab=vss}
T {arm, 16 units in series} 600 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 960 0 0 {name=Rmp1 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l104 lab=mp_1}
C {lab_pin.sym} 920 990 0 0 {name=l105 lab=mp_2}
C {lab_pin.sym} 900 960 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 960 0 0 {name=Rmp2 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l107 lab=mp_2}
C {lab_pin.sym} 1280 990 0 0 {name=l108 lab=mp_3}
C {lab_pin.sym} 1260 960 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 960 0 0 {name=Rmp3 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1640 930 0 0 {name=l110 lab=mp_3}
C {lab_pin.sym} 1640 990 0 0 {name=l111 lab=mp_4}
C {lab_pin.sym} 1620 960 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 960 0 0 {name=Rmp4 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2000 930 0 0 {name=l113 lab=mp_4}
C {lab_pin.sym} 2000 990 0 0 {name=l114 lab=mp_5}
C {lab_pin.sym} 1980 960 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 960 0 0 {name=Rmp5 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 930 0 0 {name=l116 lab=mp_5}
C {lab_pin.sym} 2360 990 0 0 {name=l117 lab=mp_6}
C {lab_pin.sym} 2340 960 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 960 0 0 {name=Rmp6 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 930 0 0 {name=l119 lab=mp_6}
C {lab_pin.sym} 2720 990 0 0 {name=l120 lab=mp_7}
C {lab_pin.sym} 2700 960 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=Rmp7 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l122 lab=mp_7}
C {lab_pin.sym} 200 1230 0 0 {name=l123 lab=mp_8}
C {lab_pin.sym} 180 1200 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1200 0 0 {name=Rmp8 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 1170 0 0 {name=l125 lab=mp_8}
C {lab_pin.sym} 560 1230 0 0 {name=l126 lab=mp_9}
C {lab_pin.sym} 540 1200 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 1200 0 0 {name=Rmp9 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l128 lab=mp_9}
C {lab_pin.sym} 920 1230 0 0 {name=l129 lab=mp_10}
C {lab_pin.sym} 900 1200 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1200 0 0 {name=Rmp10 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l131 lab=mp_10}
C {lab_pin.sym} 1280 1230 0 0 {name=l132 lab=mp_11}
C {lab_pin.sym} 1260 1200 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 1200 0 0 {name=Rmp11 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1640 1170 0 0 {name=l134 lab=mp_11}
C {lab_pin.sym} 1640 1230 0 0 {name=l135 lab=mp_12}
C {lab_pin.sym} 1620 1200 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=Rmp12 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l137 lab=mp_12}
C {lab_pin.sym} 2000 1230 0 0 {name=l138 lab=mp_13}
C {lab_pin.sym} 1980 1200 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 1200 0 0 {name=Rmp13 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 1170 0 0 {name=l140 lab=mp_13}
C {lab_pin.sym} 2360 1230 0 0 {name=l141 lab=mp_14}
C {lab_pin.sym} 2340 1200 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 1200 0 0 {name=Rmp14 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 0 {name=l143 lab=mp_14}
C {lab_pin.sym} 2720 1230 0 0 {name=l144 lab=mp_15}
C {lab_pin.sym} 2700 1200 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1440 0 0 {name=Rmp15 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 1410 0 0 {name=l146 lab=mp_15}
C {lab_pin.sym} 200 1470 0 0 {name=l147 lab=mp}
C {lab_pin.sym} 180 1440 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1440 0 0 {name=Rmn0 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 1410 0 0 {name=l149 lab=refn}
C {lab_pin.sym} 560 1470 0 0 {name=l150 lab=mn_1}
C {lab_pin.sym} 540 1440 0 1 {name=l151 lab=vss}
T {arm, 16 units in series} 600 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 1440 0 0 {name=Rmn1 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 920 1410 0 0 {name=l152 lab=mn_1}
C {lab_pin.sym} 920 1470 0 0 {name=l153 lab=mn_2}
C {lab_pin.sym} 900 1440 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1440 0 0 {name=Rmn2 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 0 {name=l155 lab=mn_2}
C {lab_pin.sym} 1280 1470 0 0 {name=l156 lab=mn_3}
C {lab_pin.sym} 1260 1440 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 1440 0 0 {name=Rmn3 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1640 1410 0 0 {name=l158 lab=mn_3}
C {lab_pin.sym} 1640 1470 0 0 {name=l159 lab=mn_4}
C {lab_pin.sym} 1620 1440 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1440 0 0 {name=Rmn4 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2000 1410 0 0 {name=l161 lab=mn_4}
C {lab_pin.sym} 2000 1470 0 0 {name=l162 lab=mn_5}
C {lab_pin.sym} 1980 1440 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 1440 0 0 {name=Rmn5 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 1410 0 0 {name=l164 lab=mn_5}
C {lab_pin.sym} 2360 1470 0 0 {name=l165 lab=mn_6}
C {lab_pin.sym} 2340 1440 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 1440 0 0 {name=Rmn6 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 1410 0 0 {name=l167 lab=mn_6}
C {lab_pin.sym} 2720 1470 0 0 {name=l168 lab=mn_7}
C {lab_pin.sym} 2700 1440 0 1 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1680 0 0 {name=Rmn7 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 1650 0 0 {name=l170 lab=mn_7}
C {lab_pin.sym} 200 1710 0 0 {name=l171 lab=mn_8}
C {lab_pin.sym} 180 1680 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1680 0 0 {name=Rmn8 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 560 1650 0 0 {name=l173 lab=mn_8}
C {lab_pin.sym} 560 1710 0 0 {name=l174 lab=mn_9}
C {lab_pin.sym} 540 1680 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 1680 0 0 {name=Rmn9 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 920 1650 0 0 {name=l176 lab=mn_9}
C {lab_pin.sym} 920 1710 0 0 {name=l177 lab=mn_10}
C {lab_pin.sym} 900 1680 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1680 0 0 {name=Rmn10 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1280 1650 0 0 {name=l179 lab=mn_10}
C {lab_pin.sym} 1280 1710 0 0 {name=l180 lab=mn_11}
C {lab_pin.sym} 1260 1680 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 1680 0 0 {name=Rmn11 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1640 1650 0 0 {name=l182 lab=mn_11}
C {lab_pin.sym} 1640 1710 0 0 {name=l183 lab=mn_12}
C {lab_pin.sym} 1620 1680 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1680 0 0 {name=Rmn12 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2000 1650 0 0 {name=l185 lab=mn_12}
C {lab_pin.sym} 2000 1710 0 0 {name=l186 lab=mn_13}
C {lab_pin.sym} 1980 1680 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2360 1680 0 0 {name=Rmn13 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2360 1650 0 0 {name=l188 lab=mn_13}
C {lab_pin.sym} 2360 1710 0 0 {name=l189 lab=mn_14}
C {lab_pin.sym} 2340 1680 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 1680 0 0 {name=Rmn14 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2720 1650 0 0 {name=l191 lab=mn_14}
C {lab_pin.sym} 2720 1710 0 0 {name=l192 lab=mn_15}
C {lab_pin.sym} 2700 1680 0 1 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1920 0 0 {name=Rmn15 W=5.73 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 1890 0 0 {name=l194 lab=mn_15}
C {lab_pin.sym} 200 1950 0 0 {name=l195 lab=mn}
C {lab_pin.sym} 180 1920 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1920 0 0 {name=Mm W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1890 0 0 {name=l197 lab=mp}
C {lab_pin.sym} 540 1920 0 1 {name=l198 lab=vg}
C {lab_pin.sym} 580 1950 0 0 {name=l199 lab=mn}
C {lab_pin.sym} 580 1920 0 0 {name=l200 lab=vss}
T {replica of Ms} 600 1960 0 0 0.2 0.2 {}
T {no wire loads here: the drawn core's extraction (layout/spuatt_core.tcl) carries them} 920 1920 0 0 0.2 0.2 {}

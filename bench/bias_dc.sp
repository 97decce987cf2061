* spuatt_bias: vbp, the unit current and the followers' current over supply
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsupply vdd vddb 0
Iib 0 ibias 10u
Rib ibias 0 10meg
Xbias ibias vbp ibf ref ref vddb vss spuatt_bias

* unit source at vbp, drain held 0.5 V below vdd
XMu drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Vdrop vdd drain 0.5

* the followers' diode on ibf
XMbf ibf ibf vdd_ibf vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
Vibf vdd vdd_ibf 0

.control
op
let vbp_v = v(vbp)
let ibf_ua = 1e6 * i(Vibf)
let ibias_v = v(ibias)
let ref_drop_v = v(vdd) - v(ref)
let unit_ua = -1e6 * i(Vdrop)
let idd_ua = 1e6 * i(Vsupply)
print vbp_v ibf_ua ibias_v ref_drop_v unit_ua idd_ua
dc Vdd 1.62 1.98 0.36
let unit = -1e6 * i(Vdrop)
let unit_supply_pct = 200 * (unit[1] - unit[0]) / (unit[1] + unit[0])
print unit_supply_pct
.endc

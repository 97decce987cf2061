* spuatt_bias: pin voltage, unit and followers' currents, and the slack of each saturated device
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
let ibias_v = v(ibias)
let vbp_v = v(vbp)
let vcn_v = v(xbias.vcn)
let ref_drop_v = v(vdd) - v(ref)
let ref_unit_ua = 1e6 * @m.xbias.xmp.msky130_fd_pr__pfet_01v8[id]
let unit_ua = -1e6 * i(Vdrop)
let ibf_ua = 1e6 * i(Vibf)
let idd_ua = 1e6 * i(Vsupply)
print ibias_v vbp_v vcn_v ref_drop_v ref_unit_ua unit_ua ibf_ua idd_ua

* V_ds - V_dsat of each device that must stay saturated
let mn3_slack_v = v(vbp) - @m.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
let mn4_slack_v = v(ibf) - @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat]
let mn1_slack_v = v(xbias.n1) - @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let mn1c_slack_v = v(ibias) - v(xbias.n1) - @m.xbias.xmn1c.msky130_fd_pr__nfet_01v8[vdsat]
let mn2_slack_v = v(xbias.n2) - @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let mn2c_slack_v = v(ref) - v(xbias.n2) - @m.xbias.xmn2c.msky130_fd_pr__nfet_01v8[vdsat]
let mp_slack_v = v(vdd) - v(ref) - abs(@m.xbias.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let mpc_slack_v = v(vdd) - v(xbias.vcn) - abs(@m.xbias.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let ms_slack_v = v(vdd) - v(vbp) - @m.xbias.xms.msky130_fd_pr__nfet_01v8[vdsat]
print mn3_slack_v mn4_slack_v mn1_slack_v mn1c_slack_v mn2_slack_v mn2c_slack_v mp_slack_v mpc_slack_v ms_slack_v

dc Vdd 1.62 1.98 0.36
let unit = -1e6 * i(Vdrop)
let unit_supply_pct = 200 * (unit[1] - unit[0]) / (unit[1] + unit[0])
print unit_supply_pct
.endc

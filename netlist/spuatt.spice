* spuatt top level, hand-written

* spuatt_open brings out apart the amplifier output (eaout) and the triode gates (gate), the
* bias's reference node (ref) and its follower's gate (refg), and each reference driver's output
* (rpd, rnd) and the net it drives (rp, rn), so that the loop benches can break any loop there.
* spuatt joins every pair.
.subckt spuatt_open inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss eaout gate ref refg rpd rp rnd rn
Xref refp refn inp inn rp rn rpd rnd vbp vdd vss spuatt_ref
Xcore inp inn dp dn rp rn mp mn gate vss spuatt_core
Xtaps rp rn b2 b1 b0 f1 f0 tapp tapn vdd vss spuatt_taps
Xea mp mn tapp tapn eaout vbp b2 b1 vdd vss spuatt_ea
Xsf dp dn outp outn ibf vdd vss spuatt_sf
Xbias ibias vbp ibf ref refg vdd vss spuatt_bias

* wire loads between blocks
Cw_dp dp vss 20f
Cw_dn dn vss 20f
Cw_mp mp vss 15f
Cw_mn mn vss 15f
Cw_tapp tapp vss 15f
Cw_tapn tapn vss 15f
Cw_eaout eaout vss 20f
Cw_gate gate vss 20f
Cw_vbp vbp vss 40f
Cw_ibf ibf vss 30f
Cw_outp outp vss 10f
Cw_outn outn vss 10f
Cw_rp rp vss 40f
Cw_rn rn vss 40f
Cw_rpd rpd vss 10f
Cw_rnd rnd vss 10f
.ends

.subckt spuatt inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss
Xopen inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss vg vg ref ref rp rp rn rn spuatt_open
.ends

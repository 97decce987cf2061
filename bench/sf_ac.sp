* spuatt_sf: follower gain, bandwidth, current, input capacitance and distortion
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsupply vdd vddf 0
Iib 0 ibias 10u
Rib ibias 0 10meg
Xbias ibias vbp ibf ref ref vdd vss spuatt_bias
Xsf dp dn outp outn ibf vddf vss spuatt_sf

* divider-node source, 1.3 kohm a side
Vsp sp 0 dc 0.3 ac 0.5 sin(0.3 31.5m 5meg 0 0 0)
Vsn sn 0 dc 0.3 ac 0.5 180 sin(0.3 31.5m 5meg 0 0 180)
Rp sp dp 1.3k
Rn sn dn 1.3k
Cp outp 0 0.5p
Cn outn 0 0.5p

* test current into outp, for the output conductance
Iout 0 outp dc 0 ac 0

.control
op
let isf_ua = 1e6 * i(Vsupply) / 2
let out_v = (v(outp) + v(outn)) / 2
let room_v = v(vdd) - out_v
print isf_ua out_v room_v

ac dec 50 1e5 1e10
let gain = abs((v(outp) - v(outn)) / (v(dp) - v(dn)))
let path = abs((v(outp) - v(outn)) / (v(sp) - v(sn)))
let input_ff = 1e15 * imag((v(sp) - v(dp)) / 1.3e3 / v(dp)) / (2 * pi * frequency)
meas ac gf find gain at=1e6
meas ac path_1mhz find path at=1e6
let droop = path / path_1mhz
meas ac f3db_hz when droop = 0.70710678 fall=1
meas ac cin_ff find input_ff at=1e7
let f3db_mhz = f3db_hz / 1e6
print f3db_mhz

* output conductance, which is mostly g_m
alter Vsp ac = 0
alter Vsn ac = 0
alter Iout ac = 1
ac lin 1 1e6 1e6
let gout_ms = 1e3 / mag(v(outp))
print gout_ms

* distortion at 5 MHz, 63 mVpp a side, over 5 periods after 1 us
* The record is 4096 points at 1 us / 4096, so that the FFT needs no padding and
* every harmonic falls exactly on a bin.
tran 0.244140625n 1.999755859375u 1u 0.244140625n
linearize v(outp) v(outn)
let diff = v(outp) - v(outn)
set specwindow = rectangular
fft diff
let h1 = mag(diff[5])
let harmonics = sqrt(mag(diff[10])^2 + mag(diff[15])^2 + mag(diff[20])^2 + mag(diff[25])^2 + mag(diff[30])^2 + mag(diff[35])^2 + mag(diff[40])^2 + mag(diff[45])^2)
let thd_dbc = 20 * log10(harmonics / h1)
print thd_dbc
.endc

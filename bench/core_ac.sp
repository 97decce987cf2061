* core_ac: slave divider from the 100 ohm sources to dp - dn at each code, loaded by the followers
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

Vdd vdd 0 {vdd}
Vip sp 0 DC 0.3 AC 0.5
Vin sn 0 DC 0.3 AC -0.5
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

.control
foreach k 0 1 2 3 4 5 6 7
  alter vb0 dc = supply*($k - 2*floor($k/2))
  alter vb1 dc = supply*(floor($k/2) - 2*floor($k/4))
  alter vb2 dc = supply*floor($k/4)
  ac dec 40 1e6 1e10
  let divider = abs((v(xdut.xopen.dp) - v(xdut.xopen.dn)) / (v(sp) - v(sn)))
  meas ac low find divider at=1e6
  let droop = divider / low
  meas ac f3db_hz when droop = 0.70710678 fall=1
  let f3db_mhz = f3db_hz / 1e6
  print f3db_mhz
end
.endc

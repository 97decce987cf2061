* gain: operating point, reference current and AC gain at 1 MHz at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

* the AC analysis's own operating point is kept as a plot, so no second op is run; noopiter skips
* the direct Newton solve, which failed at every code of the runs tried before gmin stepping
* found the point (design notes, CI time)
.options keepopinfo noopiter

Vdd vdd 0 {vdd}
Vip sp 0 DC {vicm} AC 0.5
Vin sn 0 DC {vicm} AC -0.5
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

.control
foreach k 0 1 2 3 4 5 6 7
  alter vb0 dc = supply*($k - 2*floor($k/2))
  alter vb1 dc = supply*(floor($k/2) - 2*floor($k/4))
  alter vb2 dc = supply*floor($k/4)
  ac lin 1 1e6 1e6

  setplot previous
  let vg = v(xdut.vg)
  print vg
  let iref_ua = 1e6*(abs(i(vrp)) + abs(i(vrn)) + abs(abs(i(vrp)) - abs(i(vrn))))/2
  print iref_ua

  setplot next
  let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let error_db = abs(gain_db + 4 + $k)
  print gain_db
  print error_db
end
.endc

* bandwidth: AC from 1 MHz to 10 GHz at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

Vdd vdd 0 {vdd}
Vip sp 0 DC {vicm} AC 0.5
Vin sn 0 DC {vicm} AC -0.5
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

.control
set appendwrite
foreach k 0 1 2 3 4 5 6 7
  alter vb0 dc = supply*($k - 2*floor($k/2))
  alter vb1 dc = supply*(floor($k/2) - 2*floor($k/4))
  alter vb2 dc = supply*floor($k/4)
  ac dec 20 1e6 1e10
  write bandwidth.raw v(outp) v(outn) v(inp) v(inn)
end
.endc

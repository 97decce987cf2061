* bandwidth: AC from 1 MHz to 10 GHz at each code
.include ../netlist/spuatt.spice
.include pins.spice
.param code=0

Vdd vdd 0 {vdd}
Vip sp 0 DC 0.3 AC 0.5
Vin sn 0 DC 0.3 AC -0.5
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*floor(code/4)}
Xdut inp inn outp outn refp refn ibias b2 b1 b0 vdd vss spuatt

.control
set appendwrite
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  op
  ac dec 20 1e6 1e10
  write bandwidth.raw v(outp) v(outn) v(inp) v(inn)
end
.endc

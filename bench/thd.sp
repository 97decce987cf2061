* thd: 5 MHz, 200 mVpp differential, four whole periods after 200 ns at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

Vdd vdd 0 {vdd}
Vip sp 0 SIN({vicm} 0.05 5e6)
Vin sn 0 SIN({vicm} -0.05 5e6)
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

.control
set appendwrite
save v(outp) v(outn)
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  tran 0.1n 1u 0 0.1n
  write thd.raw v(outp) v(outn)
end
.endc

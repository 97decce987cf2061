* thd: 5 MHz, 200 mVpp differential, four whole periods after 200 ns at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

* reltol 1e-4 and a 0.5 ns step read within 0.002 dB of 1e-5 and 0.1 ns at every code, in a
* fifth of the time (design notes, Benches and measurement)
.options reltol=1e-4 vntol=1e-8 abstol=1e-14

Vdd vdd 0 {vdd}
Vip sp 0 SIN({vicm} 0.05 5e6)
Vin sn 0 SIN({vicm} -0.05 5e6)
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

.control
set appendwrite
save v(outp) v(outn)
foreach k 0 1 2 3 4 5 6 7
  alter vb0 dc = supply*($k - 2*floor($k/2))
  alter vb1 dc = supply*(floor($k/2) - 2*floor($k/4))
  alter vb2 dc = supply*floor($k/4)
  tran 0.5n 1u 0 0.5n
  write thd.raw v(outp) v(outn)
end
.endc

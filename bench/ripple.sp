* ripple: 5 MHz, 200 mVpp differential tone with a sine on vdd, a 1 us window after 2 us at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* ripple on vdd, set by the rows
.param fripple = 1meg
.param vripple = 0

* the sine starts at its offset, so the operating point sees vdd
Vdd vdd 0 DC {vdd} SIN({vdd} {vripple} {fripple})
Vip sp 0 SIN({vicm} 0.05 5e6)
Vin sn 0 SIN({vicm} -0.05 5e6)
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

* The window is the last 1 us, which holds whole periods of 1, 5, 12 and 47 MHz and of every
* sideband. The 2 us before it let the master loop settle from the start of the ripple, since
* its slowest time constant is about 0.3 us (bench loop, fs, 125 C, code 7, 8 uA: 0.51 MHz).
.control
set appendwrite
save v(outp) v(outn)
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  tran 0.1n 3u 0 0.1n
  write ripple.raw v(outp) v(outn)
end
.endc

* ripple: 5 MHz, 200 mVpp differential tone with up to four sines on vdd at once, a 1 us window after 0.5 us at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice
.options reltol=1e-4 vntol=1e-8 abstol=1e-14

* ripple on vdd, set by the rows; a frequency of 0 adds no sine
.param fripple = 1meg
.param fripple2 = 0
.param fripple3 = 0
.param fripple4 = 0
.param vripple = 0

* time step: the post needs 8 points a period of the highest spur, so the datasheet's sweep past
* 160 MHz sets 0.25 ns
.param tstep = 0.75n
.csparam tstep = {tstep}

* the sines start at 0, so the operating point sees vdd
Vdd vdd ripple DC {vdd}
Bripple ripple 0 V = {vripple}*(sin(2*pi*{fripple}*time) + sin(2*pi*{fripple2}*time)
+ + sin(2*pi*{fripple3}*time) + sin(2*pi*{fripple4}*time))
Vip sp 0 SIN({vicm} 0.05 5e6)
Vin sn 0 SIN({vicm} -0.05 5e6)
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

* The window is the last 1 us, which holds whole periods of the tone, of 1, 12, 47 and 148 MHz
* and of every sideband. The loop settles from the start of the ripple in the 0.5 us before it.
* The 0.75 ns step is near the longest that the post accepts (8 points a period at 153 MHz), and
* it reads the largest spur within 0.22 dB of a run at 0.1 ns with 2 us before the window and
* reltol 1e-5 (design notes, Ripple bench settings).
* The code pins are stepped by alter, which keeps the parsed circuit where alterparam and reset
* parse it again.
.control
set appendwrite
save v(outp) v(outn) v(vdd)
foreach point 0 4 8 12 16 20 24 28 31
  let coarse = floor($point / 4)
  let fine = $point - 4 * coarse
  let level = supply * (coarse - 2 * floor(coarse / 2))
  alter vb0 $&level
  let level = supply * (floor(coarse / 2) - 2 * floor(coarse / 4))
  alter vb1 $&level
  let level = supply * floor(coarse / 4)
  alter vb2 $&level
  let level = supply * (fine - 2 * floor(fine / 2))
  alter vf0 $&level
  let level = supply * floor(fine / 2)
  alter vf1 $&level
  tran $&tstep 1.5u 0 $&tstep
  write ripple.raw v(outp) v(outn) v(vdd)
end
.endc

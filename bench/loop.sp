* loop: master loop gain by double injection at the amplifier output, at each coarse code
* (codes 0, 4 ... 28) and at code 31 (7 with f = 3), which has the least loop gain
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

Vdd vdd 0 {vdd}
Vip sp 0 {vicm}
Vin sn 0 {vicm}

* the break sits after the Miller capacitor's node and ahead of both gates, so the paths
* through mp and through mn are opened together
Vprobe gate eaout DC 0 AC 1
Iprobe 0 gate DC 0 AC 0
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss eaout gate ref ref rpj rpj rnj rnj spuatt_open

.control
set appendwrite
foreach point 0 4 8 12 16 20 24 28 31
  let coarse = floor($point / 4)
  let fine = $point - 4 * coarse
  alter vb0 dc = supply*(coarse - 2*floor(coarse/2))
  alter vb1 dc = supply*(floor(coarse/2) - 2*floor(coarse/4))
  alter vb2 dc = supply*floor(coarse/4)
  alter vf0 dc = supply*(fine - 2*floor(fine/2))
  alter vf1 dc = supply*floor(fine/2)
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 1 1e9
  write loop.raw v(eaout) v(gate) i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 1e9
  write loop.raw v(eaout) v(gate) i(vprobe)
end
.endc

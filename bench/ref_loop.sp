* ref_loop: loop gain of both drivers in spuatt_ref by double injection at their outputs, at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

Vdd vdd 0 {vdd}
Vip sp 0 {vicm}
Vin sn 0 {vicm}

* master and bias loops closed; the rp driver (rpd) broken from its load (rpl), then the rn driver
Vprobep rpl rpd DC 0 AC 1
Iprobep 0 rpl DC 0 AC 0
Vproben rnl rnd DC 0 AC 0
Iproben 0 rnl DC 0 AC 0
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss vg vg ref ref rpd rpl rnd rnl spuatt_open

.control
set appendwrite
foreach k 0 1 2 3 4 5 6 7
  alter vb0 dc = supply*($k - 2*floor($k/2))
  alter vb1 dc = supply*(floor($k/2) - 2*floor($k/4))
  alter vb2 dc = supply*floor($k/4)
  alter vprobep acmag=1
  alter iprobep acmag=0
  alter vproben acmag=0
  alter iproben acmag=0
  ac dec 20 1 1e9
  write ref_loop.raw v(rpd) v(rpl) i(vprobep)
  alter vprobep acmag=0
  alter iprobep acmag=1
  ac dec 20 1 1e9
  write ref_loop.raw v(rpd) v(rpl) i(vprobep)
  alter iprobep acmag=0
  alter vproben acmag=1
  ac dec 20 1 1e9
  write ref_loop.raw v(rnd) v(rnl) i(vproben)
  alter vproben acmag=0
  alter iproben acmag=1
  ac dec 20 1 1e9
  write ref_loop.raw v(rnd) v(rnl) i(vproben)
end
.endc

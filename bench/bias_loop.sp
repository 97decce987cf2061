* bias_loop: loop gain of the follower loop in spuatt_bias by double injection between ref and refg, at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

Vdd vdd 0 {vdd}
Vip sp 0 {vicm}
Vin sn 0 {vicm}

* master loop closed, bias loop broken from the unit's drain (ref) to the follower's gate (refg)
Vprobe refg ref DC 0 AC 1
Iprobe 0 refg DC 0 AC 0
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss vg vg ref refg rpj rpj rnj rnj spuatt_open

.control
set appendwrite
foreach k 0 1 2 3 4 5 6 7
  alter vb0 dc = supply*($k - 2*floor($k/2))
  alter vb1 dc = supply*(floor($k/2) - 2*floor($k/4))
  alter vb2 dc = supply*floor($k/4)
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 1 1e9
  write bias_loop.raw v(ref) v(refg) i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 1e9
  write bias_loop.raw v(ref) v(refg) i(vprobe)
end
.endc

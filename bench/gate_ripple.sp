* gate_ripple: |vg/vdd| with the master loop closed, largest from 1 to 50 MHz, at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

* an AC source of 1 on vdd beside its DC value; the inputs sit still at the common mode
Vdd vdd 0 DC {vdd} AC 1
Vip sp 0 {vicm}
Vin sn 0 {vicm}
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

.control
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  op
  ac dec 40 1e6 50e6
  let vg_vdd_db = vecmax(db(v(xdut.vg)))
  print vg_vdd_db
end
.endc

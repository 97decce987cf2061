* ref_dc: common-mode and differential error of the re-centred reference, and its common mode against vdd, at each code
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

Vdd vdd 0 DC {vdd} AC 1
Vip sp 0 {vicm}
Vin sn 0 {vicm}
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

.control
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  op
  let cm_error_mv = 1e3*((v(xdut.rp) + v(xdut.rn))/2 - (v(inp) + v(inn))/2)
  let diff_error_pct = 100*((v(xdut.rp) - v(xdut.rn))/(v(refp) - v(refn)) - 1)
  print cm_error_mv
  print diff_error_pct

  * worst common mode of rp and rn per volt of vdd from 1 to 12 MHz
  ac dec 20 1e6 12e6
  let cm_vdd_db = vecmax(db((v(xdut.rp) + v(xdut.rn))/2))
  print cm_vdd_db
end
.endc

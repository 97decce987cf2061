* operating point of every MOS at codes 0, 28 and 31 (n = 4k + f): the least and the most gate
* voltage, and code 31 where the fine bits are high too
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

Vdd vdd 0 {vdd}
Vip sp 0 {vicm}
Vin sn 0 {vicm}
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

.control
* altshow prints one device a block under its whole name, where the table form cuts names at 21 characters
set altshow
foreach point 0 28 31
  let coarse = floor($point / 4)
  let fine = $point - 4 * coarse
  alterparam code=$&coarse
  alterparam fine=$&fine
  reset
  op
  let vg = v(xdut.vg)
  echo "operating point at code $point"
  print vg
  show m : vds vdsat
  echo "end of code $point"
end
.endc
.end

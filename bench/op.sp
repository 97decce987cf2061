* operating point of every MOS at codes 0 and 7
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
foreach k 0 7
  alterparam code=$k
  reset
  op
  let vg = v(xdut.vg)
  echo "operating point at code $k"
  print vg
  show m : vds vdsat
  echo "end of code $k"
end
.endc
.end

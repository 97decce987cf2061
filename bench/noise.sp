* noise: output noise of outp - outn at each code, 1 MHz to 100 MHz and at 10 MHz
.include ../netlist/spuatt.spice
.include pins.spice
.include code.spice

Vdd vdd 0 {vdd}
Vip sp 0 DC {vicm} AC 0.5
Vin sn 0 DC {vicm} AC -0.5
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

* one arm unit beside an ideal resistor of its value: their noise must agree, or .noise
* would be missing the arms' own thermal noise
Vunit unit_foot 0 0
Iunit 0 unit DC 1m AC 1
Xunit unit unit_foot 0 sky130_fd_pr__res_high_po W=5.73 L=1 mult=1 m=1
Iideal 0 ideal DC 1m AC 1
Rideal ideal 0 1k

.control
op
let unit_ohm = v(unit) / 1m
alter rideal = $&unit_ohm
noise v(unit) iunit lin 1 1e7 1e7
set unit_density = "$&onoise_spectrum"
noise v(ideal) iideal lin 1 1e7 1e7
let poly_noise_ratio = $unit_density / onoise_spectrum
print poly_noise_ratio

foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  noise v(outp,outn) vip dec 40 1e6 1e8
  let noise_uvrms = onoise_total * 1e6
  print noise_uvrms
  noise v(outp,outn) vip lin 1 1e7 1e7
  let density_nv = onoise_spectrum * 1e9
  print density_nv
end
.endc

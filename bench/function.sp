* function: from a supply ramp, a 5 MHz 100 mVpp sine through every code
.include ../netlist/spuatt.spice
.include pins.spice

* code 0 holds 6 us from power-up, then each code 2.5 us
Vdd vdd 0 PWL(0 0 1u {vdd})
Vip sp 0 SIN({vicm} 0.025 5e6)
Vin sn 0 SIN({vicm} -0.025 5e6)
Vb0 b0 0 PWL(0 0 6000n 0 6001n {vdd} 8500n {vdd} 8501n 0 11000n 0 11001n {vdd} 13500n {vdd} 13501n 0 16000n 0 16001n {vdd} 18500n {vdd} 18501n 0 21000n 0 21001n {vdd})
Vb1 b1 0 PWL(0 0 8500n 0 8501n {vdd} 13500n {vdd} 13501n 0 18500n 0 18501n {vdd})
Vb2 b2 0 PWL(0 0 13500n 0 13501n {vdd})
Xdut inp inn outp outn refp refn ibias b2 b1 b0 vss vss vdd vss spuatt

.control
save v(outp) v(outn) v(inp) v(inn) v(b0) v(b1) v(b2) v(vdd) v(xdut.vg)
tran 1n 23.5u 0 1n uic
write function.raw v(outp) v(outn) v(inp) v(inn) v(b0) v(b1) v(b2) v(vdd) v(xdut.vg)
.endc

* settling: DC differential input, one-code steps up from 0 to 7 and back down, 3 us a code;
* at the top, 7 to 7.3, 6.3, 7.3 and back to 7 with the fine bits (f = 3: the least loop gain)
.include ../netlist/spuatt.spice
.include pins.spice

Vdd vdd 0 {vdd}
Vip sp 0 {vicm+0.05}
Vin sn 0 {vicm-0.05}
Vb0 b0 0 PWL(0 0 3000n 0 3001n {vdd} 6000n {vdd} 6001n 0 9000n 0 9001n {vdd} 12000n {vdd} 12001n 0 15000n 0 15001n {vdd} 18000n {vdd} 18001n 0 21000n 0 21001n {vdd} 27000n {vdd} 27001n 0 30000n 0 30001n {vdd} 36000n {vdd} 36001n 0 39000n 0 39001n {vdd} 42000n {vdd} 42001n 0 45000n 0 45001n {vdd} 48000n {vdd} 48001n 0 51000n 0 51001n {vdd} 54000n {vdd} 54001n 0)
Vb1 b1 0 PWL(0 0 6000n 0 6001n {vdd} 12000n {vdd} 12001n 0 18000n 0 18001n {vdd} 39000n {vdd} 39001n 0 45000n 0 45001n {vdd} 51000n {vdd} 51001n 0)
Vb2 b2 0 PWL(0 0 12000n 0 12001n {vdd} 45000n {vdd} 45001n 0)
Vf0 f0 0 PWL(0 0 24000n 0 24001n {vdd} 33000n {vdd} 33001n 0)
Vf1 f1 0 PWL(0 0 24000n 0 24001n {vdd} 33000n {vdd} 33001n 0)
Xdut inp inn outp outn refp refn ibias b2 b1 b0 f1 f0 vdd vss spuatt

.control
save v(outp) v(outn) v(inp) v(inn) v(b0) v(b1) v(b2) v(f0) v(f1) v(vdd)
tran 5n 57u 0 10n
write settling.raw v(outp) v(outn) v(inp) v(inn) v(b0) v(b1) v(b2) v(f0) v(f1) v(vdd)
.endc

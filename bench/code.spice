* code pins, b2 b1 b0 f1 f0 at 0 or vdd, b2 the MSB. Benches step them either with
* alterparam code=K (and fine=F) and reset, or, to skip the reset's new parse, with
* alter vb0 dc = supply*(...) on each source. fine stays 0 unless a bench sets it.
.param code=0
.param fine=0
.csparam supply={vdd}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*floor(code/4)}
Vf0 f0 0 {vdd*(fine-2*floor(fine/2))}
Vf1 f1 0 {vdd*floor(fine/2)}

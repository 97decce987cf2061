* code pins for the benches that step the code with alterparam code=K and reset:
* b2 b1 b0 at 0 or vdd, b2 the MSB
.param code=0
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*floor(code/4)}

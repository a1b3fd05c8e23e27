* calroot ac: -3 dB frequency and Q of the woken IP, mid trim code
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include benches/logic_woken.inc
.include build/op_guess/op_guess.inc
VSIG vins vcmb DC 0 AC 1
.option method=gear reltol=1e-4

.control
op
let clamp_op = v(xdut.clamp)
let pd_op = v(xdut.pd)
let bias_op = v(xdut.xbias.ngate)
let error1 = abs(v(xdut.v1) - v(xdut.u))
let error2 = abs(v(xdut.v2) - v(xdut.u))
let u_op_v = v(xdut.u)
echo "bias_gate_v = $&bias_op"
echo "u_op_v = $&u_op_v"
let woken = clamp_op lt 0.3 and pd_op lt 0.3 and bias_op gt 0.5 and error1 lt 0.02 and error2 lt 0.02
if woken
  ac dec 40 1k 30meg
  write ac.raw v(vout)
end
.endc
.end

* calroot noise: output noise from 1 kHz to 1 MHz by .noise, and the dynamic range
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
  save all
  noise v(vout) vsig dec 20 1k 1meg
  setplot noise1
  write noise.raw onoise_spectrum
  setplot noise2
  let noise_uvrms = 1e6*onoise_total
  let dr_db = 20*log10(0.3/(2*sqrt(2))/onoise_total)
  echo "noise_uvrms = $&noise_uvrms"
  echo "dr_db = $&dr_db"
end
.endc
.end

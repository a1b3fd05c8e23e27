* calroot lshift loop: loop gain of the input level shifter through its replica, in the whole IP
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
let i0_op = @n.xdut.xbias.xmib0.nsg13_hv_nmos[ids]
let error1 = abs(v(xdut.v1) - v(xdut.u))
let error2 = abs(v(xdut.v2) - v(xdut.u))
let woken = clamp_op lt 0.3 and pd_op lt 0.3 and i0_op gt 1e-6 and error1 lt 0.02 and error2 lt 0.02

* The input pair sees VIN against the replica, so the loop gain is the replica's
* answer over their difference. The pair's common-mode gain makes this read a few
* degrees low, and the boost is held off here.
if woken
  ac dec 40 10k 1g
  let loop = v(xdut.xls.replica)/(v(vin) - v(xdut.xls.replica))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac gain_200k find loop_db at=200k
  meas ac f_unity when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=f_unity
  let pm_deg = 180 + phase_unity
  let funity_mhz = f_unity/1e6
  echo "loop_gain_db = $&gain_200k"
  echo "funity_mhz = $&funity_mhz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end

* calroot op_guess: the starting guess for the small-signal benches' operating point
* A power-up transient of the woken IP at the slow corner, where ngspice's own
* search fails without a guess. make turns its end state (wrnodev) into
* build/op_guess/op_guess.inc for the netlist that the benches simulate, so
* the extracted core's node names are in it. No row reads this bench.
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include benches/logic_woken.inc
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4
.save v(xdut.u) v(xdut.v1) v(xdut.v2) v(xdut.bgood) v(xdut.clamp) v(vdd)

.control
tran 20n 25u uic
meas tran u_end find v(xdut.u) at=24.9u
meas tran v1_end find v(xdut.v1) at=24.9u
meas tran v2_end find v(xdut.v2) at=24.9u
meas tran bgood_end find v(xdut.bgood) at=24.9u
meas tran clamp_end find v(xdut.clamp) at=24.9u
echo "u_end_v = $&u_end"
let woken = bgood_end gt 0.5*vdd and clamp_end lt 0.3 and abs(v1_end - u_end) lt 0.02 and abs(v2_end - u_end) lt 0.02
if woken
  wrnodev op_guess.txt
else
  echo "the IP did not wake: no guess written"
end
.endc
.end

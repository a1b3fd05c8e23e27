* calroot offset: VOUT - VIN at VIN = VCM, untrimmed, from a checked operating point
* Plain Newton from the guess fails for most mismatch samples at the slow corner
* and ngspice then falls back to a dead, all-zero transient point; gmin stepping
* from the guess (noopiter) converges. A point counts only where the supply is
* up, the bias runs (BGOOD high), PD and CLAMP are low and both state nodes sit
* within 100 mV of U; a refused point prints nothing.
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include benches/logic_woken.inc
.include build/op_guess/op_guess.inc
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4 noopiter

.control
op
let supply = v(vdd)
let woken = supply gt 2.9 and v(xdut.bgood) gt 0.5*supply and v(xdut.pd) lt 0.3 and v(xdut.clamp) lt 0.3 and v(xdut.u) gt 0.5
let settled = abs(v(xdut.v1) - v(xdut.u)) lt 0.1 and abs(v(xdut.v2) - v(xdut.u)) lt 0.1
let offset = 1000*(v(vout) - v(vin))
if woken and settled
  echo "offset_mv = $&offset"
else
  echo "operating point refused: vdd $&supply bgood $&v(xdut.bgood) u $&v(xdut.u) v1 $&v(xdut.v1) v2 $&v(xdut.v2)"
end
.endc
.end

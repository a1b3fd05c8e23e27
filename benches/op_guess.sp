* calroot op_guess: the starting guess for the small-signal benches' operating point
* A power-up transient of the woken IP (supplies ramp, EN rises, the bias starts
* and the state nodes charge to U) whose end state ngspice writes with wrnodev.
* benches/op_guess.py turns that file into benches/op_guess.inc. No row reads
* this bench; `make op-guess` runs it at the slow corner, where ngspice's own
* operating-point search fails without a guess.
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include benches/logic_woken.inc
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4
.save v(xdut.u) @n.xdut.xcore.xgu.xm1a.nsg13_hv_pmos[ids] @n.xdut.xcore.xgu.xm1b.nsg13_hv_pmos[ids]

.control
tran 20n 25u uic
let i0 = @n.xdut.xcore.xgu.xm1a.nsg13_hv_pmos[ids] + @n.xdut.xcore.xgu.xm1b.nsg13_hv_pmos[ids]
meas tran i0_end find i0 at=24.9u
meas tran u_end find v(xdut.u) at=24.9u
let i0_end_ua = 1e6*abs(i0_end)
echo "i0_end_ua = $&i0_end_ua"
echo "u_end_v = $&u_end"
wrnodev op_guess.txt
.endc
.end

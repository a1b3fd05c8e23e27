* calroot wakeup: supplies ramp with EN low and the state nodes at 0 V, then EN rises; sequencer as XSPICE primitives mapped from the flow's netlist
* Times count from EN, errors are against the settled output; wakeup_cells.sp is
* the same run with the flow's kit cells.
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include build/seq/sequencer_xspice.spice
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4
.save v(vout) v(ready) v(en) v(xdut.u) v(xdut.clamp) v(xdut.v1) v(xdut.v2)

.control
tran 20n 30u uic
write wakeup.raw v(vout) v(ready) v(en) v(xdut.u) v(xdut.clamp)
meas tran t_en when v(en)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_release when v(xdut.clamp)=1.5 fall=1
meas tran vfinal avg v(vout) from=28u to=30u
meas tran ufinal avg v(xdut.u) from=28u to=30u
meas tran vout_ready find v(vout) at=t_ready
meas tran u_release find v(xdut.u) at=t_release
let err = abs(v(vout) - vfinal)
meas tran t_last when err=3m cross=last
let settle_us = 1e6*(t_last - t_en)
let ready_us = 1e6*(t_ready - t_en)
let release_us = 1e6*(t_release - t_en)
let ready_error_pct = 100*abs(vout_ready - vfinal)/0.3
let u_release_error_mv = 1000*abs(u_release - ufinal)
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "ready_error_pct = $&ready_error_pct"
echo "release_us = $&release_us"
echo "u_release_error_mv = $&u_release_error_mv"
.endc
.end

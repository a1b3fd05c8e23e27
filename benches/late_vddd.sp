* calroot late VDDD: VDD up, VDDD ramps late with EN low, then EN rises; sequencer as XSPICE primitives mapped from the flow's netlist
.param tramp=1u ten=10u toff=1 code=8
.include benches/harness.inc
.include build/seq/sequencer_xspice.spice
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4
.save v(vout) v(ready) v(en) v(vdd) v(vddd) v(xdut.pd) v(xdut.clamp) i(vdd)

.control
* VDDD, the clock and the trim inputs start together at 8 us, EN at 10 us
let vddd_level = @vddd[dc]
let t3 = @vt3s[dc]
let t2 = @vt2s[dc]
let t1 = @vt1s[dc]
let t0 = @vt0s[dc]
let tstop = 36u
alter @vddd[pwl] = [ 0 0 8u 0 9u $&vddd_level ]
alter @vt3s[pwl] = [ 0 0 8u 0 9u $&t3 ]
alter @vt2s[pwl] = [ 0 0 8u 0 9u $&t2 ]
alter @vt1s[pwl] = [ 0 0 8u 0 9u $&t1 ]
alter @vt0s[pwl] = [ 0 0 8u 0 9u $&t0 ]
alter @vclks[pulse] = [ 0 $&vddd_level 9u 20n 20n 30n 100n ]
tran 20n $&tstop 0 50n uic

* settled output over the last 2 us
let tfinal = tstop - 2u
meas tran vfinal avg v(vout) from=$&tfinal to=$&tstop
meas tran vfinal_max max v(vout) from=$&tfinal to=$&tstop
meas tran vfinal_min min v(vout) from=$&tfinal to=$&tstop
meas tran vdd_level avg v(vdd) from=$&tfinal to=$&tstop
meas tran ready_end find v(ready) at=$&tfinal
let final_pp_mv = 1000*(vfinal_max - vfinal_min)
let vddd_half = 0.5*vddd_level
echo "final_pp_mv = $&final_pp_mv"

* PD and CLAMP from VDD up (2 us) until EN, VDDD absent and ramping
meas tran pd_rest min v(xdut.pd) from=2u to=10u
meas tran clamp_rest min v(xdut.clamp) from=2u to=10u
meas tran idd_absent avg i(vdd) from=6u to=8u
let rest_pct = 100*pd_rest/vdd_level
if clamp_rest lt pd_rest
  let rest_pct = 100*clamp_rest/vdd_level
end
let idd_absent_ua = -1e6*idd_absent
echo "rest_pct = $&rest_pct"
echo "idd_absent_ua = $&idd_absent_ua"

* READY before the output settles, and the output error while READY is high
let error_mv = 1000*abs(v(vout) - vfinal)
let t_settle = -1
meas tran t_settle when error_mv=3 cross=last
let ready_high = v(ready) gt vddd_half
let error_ready = 100*abs(v(vout) - vfinal)*ready_high/0.3
meas tran err_ready max error_ready from=0 to=$&tstop
if final_pp_mv lt 1 and ready_end gt vddd_half and t_settle gt 0
  meas tran ready_early max v(ready) from=0 to=$&t_settle
  let ready_early_pct = 100*ready_early/vddd_level
  let settle_us = 1e6*(t_settle - 10u)
  echo "ready_early_pct = $&ready_early_pct"
  echo "late_vddd_error_pct = $&err_ready"
  echo "settle_us = $&settle_us"
else
  echo "missing: READY $&ready_end V at the end, final window $&final_pp_mv mV, settling $&t_settle s"
end
.endc
.end

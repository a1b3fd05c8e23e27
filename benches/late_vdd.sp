* calroot late VDD: VDDD up and EN high, VDD ramps 20 us after EN; sequencer as XSPICE primitives mapped from the flow's netlist
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include build/seq/sequencer_xspice.spice
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4
.save v(vout) v(ready) v(en) v(vdd) v(vddd) v(xdut.u) v(xdut.clamp) v(xdut.bgood)

.control
let vdd_level = @vdd[dc]
let t_vdd = 22u
let tstop = 50u
alter @vdd[pwl] = [ 0 0 22u 0 23u $&vdd_level ]
tran 20n $&tstop 0 50n uic

* settled output over the last 2 us
let tfinal = tstop - 2u
meas tran vfinal avg v(vout) from=$&tfinal to=$&tstop
meas tran vfinal_max max v(vout) from=$&tfinal to=$&tstop
meas tran vfinal_min min v(vout) from=$&tfinal to=$&tstop
meas tran vddd_level avg v(vddd) from=$&tfinal to=$&tstop
meas tran ready_end find v(ready) at=$&tfinal
let final_pp_mv = 1000*(vfinal_max - vfinal_min)
let vddd_half = 0.5*vddd_level
let vdd_half = 0.5*vdd_level
echo "final_pp_mv = $&final_pp_mv"

* output error while READY is high, and the edges after VDD
let ready_high = v(ready) gt vddd_half
let error_ready = 100*abs(v(vout) - vfinal)*ready_high/0.3
meas tran err_ready max error_ready from=0 to=$&tstop
let t_up = -1
let t_bgood = -1
let t_release = -1
let t_ready = -1
meas tran t_up when v(vdd)=$&vdd_half rise=1
meas tran t_bgood when v(xdut.bgood)=$&vdd_half rise=1
meas tran t_release when v(xdut.clamp)=$&vdd_half fall=1
meas tran t_ready when v(ready)=$&vddd_half rise=1

if final_pp_mv lt 1 and ready_end gt vddd_half
  echo "late_vdd_error_pct = $&err_ready"
else
  echo "missing: READY $&ready_end V at the end, final window $&final_pp_mv mV"
end
if t_up gt 0 and t_bgood gt t_up
  let bgood_after_vdd_us = 1e6*(t_bgood - t_up)
  echo "bgood_after_vdd_us = $&bgood_after_vdd_us"
end
if t_bgood gt 0 and t_release gt t_bgood
  let release_after_bgood_us = 1e6*(t_release - t_bgood)
  echo "release_after_bgood_us = $&release_after_bgood_us"
end
if t_up gt 0 and t_ready gt t_up
  let ready_after_vdd_us = 1e6*(t_ready - t_up)
  echo "ready_after_vdd_us = $&ready_after_vdd_us"
end
.endc
.end

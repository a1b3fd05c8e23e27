* calroot overload: VIN 600 mV below and then above VCM for 15 us each after a wake-up; sequencer as XSPICE primitives mapped from the flow's netlist
.param tramp=1u ten=2u toff=1 code=8
.param tlow=24u thigh=51u tover=15u
.include benches/harness.inc
.include build/seq/sequencer_xspice.spice
VSIG vins vcmb DC 0 PWL(0 0 {tlow} 0 {tlow+20n} -0.6 {tlow+tover} -0.6 {tlow+tover+20n} 0
+ {thigh} 0 {thigh+20n} 0.6 {thigh+tover} 0.6 {thigh+tover+20n} 0)
.option method=gear reltol=1e-4
.save v(vout) v(ready) v(xdut.u)

.control
* The clock stops after 220 cycles (22 us), once READY is high. Past the
* count it reaches only the sequencer's XSPICE gates, which load nothing
* analog here, and each of its edges costs the solver several time points.
let vddd_level = @vddd[dc]
alter @vclks[pulse] = [ 0 $&vddd_level 0 20n 20n 30n 100n 220 ]
tran 20n 78u 0 20n uic
let tlow = 24u
let thigh = 51u
let tover = 15u
let tend = 78u
let low_end = tlow + tover
let high_end = thigh + tover
let low_pre = tlow - 1u
let high_pre = thigh - 1u
let low_last = low_end - 3u
let high_last = high_end - 3u
let tend_last = tend - 1u
let valid = 1

* a failed measure keeps the value set here, which the checks below refuse
let ready_at = 1
let back_low = 0
let back_high = 0

meas tran ready_at when v(ready)=0.6 rise=1
if ready_at ge low_pre - 1u
  let valid = 0
end

* before each overload
meas tran vpre_low avg v(vout) from=$&low_pre to=$&tlow
meas tran vpre_high avg v(vout) from=$&high_pre to=$&thigh

* clipped level and settling inside each overload
meas tran vclip_low avg v(vout) from=$&low_last to=$&low_end
meas tran vclip_high avg v(vout) from=$&high_last to=$&high_end
meas tran vout_top_low max v(vout) from=$&tlow to=$&low_end
meas tran vout_bottom_high min v(vout) from=$&thigh to=$&high_end
meas tran umax_low max v(xdut.u) from=$&low_last to=$&low_end
meas tran umin_low min v(xdut.u) from=$&low_last to=$&low_end
meas tran umax_high max v(xdut.u) from=$&high_last to=$&high_end
meas tran umin_high min v(xdut.u) from=$&high_last to=$&high_end

* recovery once VIN is back, within 1 % of full scale
let error_low = abs(v(vout) - vpre_low)
let error_high = abs(v(vout) - vpre_high)
meas tran end_error_low max error_low from=$&high_pre to=$&thigh
meas tran end_error_high max error_high from=$&tend_last to=$&tend
meas tran back_low when error_low=3m cross=last from=$&low_end to=$&thigh
meas tran back_high when error_high=3m cross=last from=$&high_end to=$&tend
if end_error_low ge 3m or end_error_high ge 3m
  let valid = 0
end
if back_low le low_end or back_high le high_end
  let valid = 0
end

* clip gain is the VOUT step over the VIN step, positive when the output follows
let clip_gain_low = (vpre_low - vclip_low)/0.6
let clip_gain_high = (vclip_high - vpre_high)/0.6
let recover_low_us = 1e6*(back_low - low_end)
let recover_high_us = 1e6*(back_high - high_end)

* worst of both sides, never below zero
let wrong_way_mv = 0
let wrong_low = 1000*(vout_top_low - vpre_low)
let wrong_high = 1000*(vpre_high - vout_bottom_high)
if wrong_low gt wrong_way_mv
  let wrong_way_mv = wrong_low
end
if wrong_high gt wrong_way_mv
  let wrong_way_mv = wrong_high
end
let u_ripple_mv = 1000*(umax_low - umin_low)
if umax_high - umin_high gt umax_low - umin_low
  let u_ripple_mv = 1000*(umax_high - umin_high)
end

if valid
  echo "recover_low_us = $&recover_low_us"
  echo "recover_high_us = $&recover_high_us"
  echo "clip_gain_low = $&clip_gain_low"
  echo "clip_gain_high = $&clip_gain_high"
  echo "wrong_way_mv = $&wrong_way_mv"
  echo "u_ripple_mv = $&u_ripple_mv"
end
.endc
.end

* calroot late VDD: VDDD up, EN rises, VDD ramps a delay after EN; sequencer as kit cells
* The RTL in d_cosim stops with a time reversal in Icarus when a step is rejected across
* a clock edge while VDD ramps, so this deck runs the Yosys netlist on the kit's cells.
.param tramp=1u ten=2u delay=20u code=8
.param tvdd={ten+delay} tstop={ten+delay+20u}
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.include spice/core.spice
.include spice/calroot.spice
.include build/seq/sequencer.spice

* supplies, VDD last
VDD vdd 0 DC {vdd} PWL(0 0 {tvdd} 0 {tvdd+tramp} {vdd})
VDDD vddd 0 DC {vddd} PWL(0 0 {tramp} {vddd})

* enable, clock and trim from the VDDD domain
VENS ens 0 DC {vddd} PWL(0 0 {ten} 0 {ten+20n} {vddd})
REN ens en 2k
VCLKS clks 0 DC 0 PULSE(0 {vddd} 0 20n 20n 30n 100n)
RCLK clks clk 2k
VT3S t3s 0 DC {bit3*vddd} PWL(0 0 {tramp} {bit3*vddd})
VT2S t2s 0 DC {bit2*vddd} PWL(0 0 {tramp} {bit2*vddd})
VT1S t1s 0 DC {bit1*vddd} PWL(0 0 {tramp} {bit1*vddd})
VT0S t0s 0 DC {bit0*vddd} PWL(0 0 {tramp} {bit0*vddd})
RT3 t3s t3 2k
RT2 t2s t2 2k
RT1 t1s t1 2k
RT0 t0s t0 2k

* input at VCM
EVCM vcmb 0 vcm 0 1
VSIG vins vcmb DC 0
RIN vins vin 2k

XDUT vdd vddd 0 vin vcm vout en clk t3 t2 t1 t0 ready calroot
CLOAD vout 0 2p
CVCM vcm 0 1p

* The kit's flip-flops hold sub-fC charges, so the step control is as tight as in
* the other kit-cell benches (wakeup_cells, powerdown).
.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16
.tran 20n {tstop} 0 2n uic
.save v(vout) v(ready) v(en) v(vdd) v(vddd) v(xdut.u) v(xdut.clamp) v(xdut.bgood)

.control
run

* levels over the last 2 us
let tend = time[length(time)-1]
let tfinal = tend - 2u
let vdd_level = -1
let vddd_level = -1
let vfinal = -1
let vfinal_max = -1
let vfinal_min = -1
meas tran vdd_level avg v(vdd) from=$&tfinal to=$&tend
meas tran vddd_level avg v(vddd) from=$&tfinal to=$&tend
meas tran vfinal avg v(vout) from=$&tfinal to=$&tend
meas tran vfinal_max max v(vout) from=$&tfinal to=$&tend
meas tran vfinal_min min v(vout) from=$&tfinal to=$&tend
let vdd_half = 0.5*vdd_level
let vddd_half = 0.5*vddd_level

* A failed measure keeps the negative value set here, and every figure that
* needs it is left out, so the run reports it missing.
let t_en = -1
let t_vdd = -1
let t_bgood = -1
let t_release = -1
let t_ready = -1
let t_settle = -1
let vout_ready = -1
let ready_early = -1
meas tran t_en when v(en)=$&vddd_half rise=1
meas tran t_vdd when v(vdd)=$&vdd_half rise=1
meas tran t_bgood when v(xdut.bgood)=$&vdd_half rise=1
meas tran t_release when v(xdut.clamp)=$&vdd_half fall=1
meas tran t_ready when v(ready)=$&vddd_half rise=1
let err = abs(v(vout) - vfinal)
meas tran t_settle when err=3m cross=last
if t_ready gt 0
  meas tran vout_ready find v(vout) at=$&t_ready
end
if t_settle gt 0
  meas tran ready_early max v(ready) from=0 to=$&t_settle
end

* the final window must be flat for the error figures to mean anything
let final_pp_mv = 1000*(vfinal_max - vfinal_min)
let levels = vdd_level gt 0 and vddd_level gt 0 and vfinal gt 0
let steady = levels and vfinal_min gt 0 and final_pp_mv lt 1

if levels
  echo "final_pp_mv = $&final_pp_mv"
else
  echo "missing: supply or output levels over the last 2 us"
end
if t_en gt 0 and t_ready gt 0
  let ready_us = 1e6*(t_ready - t_en)
  echo "ready_us = $&ready_us"
else
  echo "missing: EN or READY edge"
end
if t_vdd gt 0 and t_ready gt 0
  let ready_after_vdd_us = 1e6*(t_ready - t_vdd)
  echo "ready_after_vdd_us = $&ready_after_vdd_us"
else
  echo "missing: VDD or READY edge"
end
if t_vdd gt 0 and t_bgood gt 0
  let bgood_after_vdd_us = 1e6*(t_bgood - t_vdd)
  echo "bgood_after_vdd_us = $&bgood_after_vdd_us"
else
  echo "missing: BGOOD edge"
end
if t_vdd gt 0 and t_release gt 0
  let release_after_vdd_us = 1e6*(t_release - t_vdd)
  echo "release_after_vdd_us = $&release_after_vdd_us"
else
  echo "missing: clamp release"
end
if steady and t_vdd gt 0 and t_settle gt 0
  let settle_after_vdd_us = 1e6*(t_settle - t_vdd)
  echo "settle_after_vdd_us = $&settle_after_vdd_us"
else
  echo "missing: output settling (final window not flat, or no crossing)"
end
if steady and vout_ready gt 0
  let ready_error_pct = 100*abs(vout_ready - vfinal)/0.3
  echo "ready_error_pct = $&ready_error_pct"
else
  echo "missing: output at READY"
end
if steady and ready_early gt -1
  let ready_early_pct = 100*ready_early/vddd_level
  echo "ready_early_pct = $&ready_early_pct"
else
  echo "missing: READY level before the output settled"
end
.endc
.end

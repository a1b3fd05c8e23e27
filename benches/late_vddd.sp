* calroot late VDDD: VDD up, VDDD ramps late with EN low, then EN rises; sequencer as kit cells
* The d_cosim model drives its outputs from a fixed VDDD level and cannot be unpowered,
* so this deck runs the Yosys netlist on the kit's cells.
.param tramp=1u tvddd=8u ten=10u code=8
.param tstop={ten+26u}
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.include spice/core.spice
.include spice/calroot.spice
.include build/seq/sequencer.spice

* supplies, VDDD last
VDD vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
VDDD vddd 0 DC {vddd} PWL(0 0 {tvddd} 0 {tvddd+tramp} {vddd})

* The clock and the trim inputs come from the VDDD domain, so they start with it.
VENS ens 0 DC {vddd} PWL(0 0 {ten} 0 {ten+20n} {vddd})
REN ens en 2k
VCLKS clks 0 DC 0 PULSE(0 {vddd} {tvddd+tramp} 20n 20n 30n 100n)
RCLK clks clk 2k
VT3S t3s 0 DC {bit3*vddd} PWL(0 0 {tvddd} 0 {tvddd+tramp} {bit3*vddd})
VT2S t2s 0 DC {bit2*vddd} PWL(0 0 {tvddd} 0 {tvddd+tramp} {bit2*vddd})
VT1S t1s 0 DC {bit1*vddd} PWL(0 0 {tvddd} 0 {tvddd+tramp} {bit1*vddd})
VT0S t0s 0 DC {bit0*vddd} PWL(0 0 {tvddd} 0 {tvddd+tramp} {bit0*vddd})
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
.save v(vout) v(ready) v(en) v(vdd) v(vddd) v(xdut.pd) v(xdut.clamp) v(xdut.u) i(vdd)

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
let vdd_high = 0.99*vdd_level
let vddd_half = 0.5*vddd_level

* A failed measure keeps the negative value set here, and every figure that
* needs it is left out, so the run reports it missing.
let t_vdd = -1
let t_vddd = -1
let t_vddd_half = -1
let t_en = -1
let t_ready = -1
let t_settle = -1
meas tran t_vdd when v(vdd)=$&vdd_high rise=1
meas tran t_vddd when v(vddd)=10m rise=1
meas tran t_vddd_half when v(vddd)=$&vddd_half rise=1
meas tran t_en when v(en)=$&vddd_half rise=1
meas tran t_ready when v(ready)=$&vddd_half rise=1
let err = abs(v(vout) - vfinal)
meas tran t_settle when err=3m cross=last

* VDDD absent from 1 us after VDD is up until VDDD starts, then its ramp up to EN
let absent_from = t_vdd + 1u
let current_from = t_vddd - 2u
let windows = t_vdd gt 0 and t_vddd gt absent_from + 2u and t_en gt t_vddd
let pd_absent = -1
let clamp_absent = -1
let idd_absent = 1
let pd_ramp = -1
let clamp_ramp = -1
if windows
  meas tran pd_absent min v(xdut.pd) from=$&absent_from to=$&t_vddd
  meas tran clamp_absent min v(xdut.clamp) from=$&absent_from to=$&t_vddd
  meas tran idd_absent avg i(vdd) from=$&current_from to=$&t_vddd
  meas tran pd_ramp min v(xdut.pd) from=$&t_vddd to=$&t_en
  meas tran clamp_ramp min v(xdut.clamp) from=$&t_vddd to=$&t_en
end

let vout_ready = -1
let ready_early = -1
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
if levels and pd_absent gt -1 and clamp_absent gt -1
  let pd_absent_pct = 100*pd_absent/vdd_level
  let clamp_absent_pct = 100*clamp_absent/vdd_level
  echo "pd_absent_pct = $&pd_absent_pct"
  echo "clamp_absent_pct = $&clamp_absent_pct"
else
  echo "missing: PD or CLAMP while VDDD is absent"
end
if idd_absent lt 1
  let idd_absent_ua = -1e6*idd_absent
  echo "idd_absent_ua = $&idd_absent_ua"
else
  echo "missing: VDD current while VDDD is absent"
end
if levels and pd_ramp gt -1 and clamp_ramp gt -1
  let pd_ramp_pct = 100*pd_ramp/vdd_level
  let clamp_ramp_pct = 100*clamp_ramp/vdd_level
  echo "pd_ramp_pct = $&pd_ramp_pct"
  echo "clamp_ramp_pct = $&clamp_ramp_pct"
else
  echo "missing: PD or CLAMP through the VDDD ramp"
end
if t_en gt 0 and t_ready gt 0
  let ready_us = 1e6*(t_ready - t_en)
  echo "ready_us = $&ready_us"
else
  echo "missing: EN or READY edge"
end
if t_vddd_half gt 0 and t_ready gt 0
  let ready_after_vddd_us = 1e6*(t_ready - t_vddd_half)
  echo "ready_after_vddd_us = $&ready_after_vddd_us"
else
  echo "missing: VDDD or READY edge"
end
if steady and t_en gt 0 and t_settle gt 0
  let settle_us = 1e6*(t_settle - t_en)
  echo "settle_us = $&settle_us"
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

* calroot powerdown: VDD and VDDD current with EN low and the clock running, before the first enable and settled after a wake-up; sequencer as XSPICE primitives mapped from the flow's netlist, with a kit-cell copy for its leakage
.param tramp=1u ten=4u toff=24u code=8
.include benches/harness.inc
.include build/seq/sequencer_xspice.spice
.include build/seq/sequencer_cells.spice
VSIG vins vcmb DC 0

* The XSPICE gates draw no supply current, so a copy of the switched supply and
* the flow's kit-cell sequencer sits on its own VDDD source with EN and BGOOD
* low. Its EN gates are counted a second time, which adds their leakage once
* more (pA at this corner). The copy's clock runs only through the two windows
* after EN falls, because clocking the unpowered cells for the whole run
* doubles its time; the copy drew 2.7789 nA with its clock running throughout
* and 2.7757 nA with it held low.
VDDDK vdddk 0 DC {vddd} PWL(0 0 {tramp} {vddd})
VCLKKS clkks 0 DC 0 PULSE(0 {vddd} 50u 20n 20n 30n 100n 140)
RCLKK clkks clkk 2k
XSUPK 0 clampnk rdyk 0 ensk pdlk clamplk readyk vswk vdddk 0 seqsupply
XSEQK clkk ensk 0 clampnk rdyk vswk 0 sequencer_cells
.option method=gear reltol=1e-4
.save v(ready) v(xdut.u) v(xdut.v1) v(vswk) i(vdd) i(vddd) i(vdddk)

.control
tran 20n 64u 0 50n uic
meas tran ready_at when v(ready)=0.6 rise=1
meas tran u_high find v(xdut.u) at=23.9u
meas tran v1_high find v(xdut.v1) at=23.9u

* before the first enable, then two windows 30 to 40 us after EN falls
meas tran idd_before avg i(vdd) from=3u to=4u
meas tran iddd_before avg i(vddd) from=3u to=4u
meas tran ik_before avg i(vdddk) from=3u to=4u
meas tran idd_early avg i(vdd) from=54u to=59u
meas tran idd_late avg i(vdd) from=59u to=64u
meas tran iddd_early avg i(vddd) from=54u to=59u
meas tran iddd_late avg i(vddd) from=59u to=64u
meas tran ik_early avg i(vdddk) from=54u to=59u
meas tran ik_late avg i(vdddk) from=59u to=64u
meas tran vsw_off max v(vswk) from=54u to=64u

let ipd_before_ua = -1e6*(idd_before + iddd_before + ik_before)
let ipd_early_ua = -1e6*(idd_early + iddd_early + ik_early)
let ipd_vdd_ua = -1e6*idd_late
let ipd_vddd_ua = -1e6*(iddd_late + ik_late)
let ipd_run_ua = ipd_vdd_ua + ipd_vddd_ua
let ipd_settle_pct = 100*abs(ipd_early_ua - ipd_run_ua)/ipd_run_ua
let ipd_ua = ipd_run_ua
if ipd_before_ua gt ipd_ua
  let ipd_ua = ipd_before_ua
end
let vsw_off_mv = 1000*vsw_off
let woken = ready_at gt 4u and ready_at lt 23u and u_high gt 0.5 and v1_high gt 0.5
if woken
  echo "u_before_pd_v = $&u_high"
  echo "ipd_before_ua = $&ipd_before_ua"
  echo "ipd_run_ua = $&ipd_run_ua"
  echo "ipd_vdd_ua = $&ipd_vdd_ua"
  echo "ipd_vddd_ua = $&ipd_vddd_ua"
  echo "ipd_settle_pct = $&ipd_settle_pct"
  echo "ipd_ua = $&ipd_ua"
  echo "vsw_off_mv = $&vsw_off_mv"
else
  echo "not woken before EN fell: READY at $&ready_at s, U $&u_high V, V1 $&v1_high V"
end
.endc
.end

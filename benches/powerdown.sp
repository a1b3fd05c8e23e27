* calroot powerdown: VDD plus VDDD current with EN low and the clock running,
* first after the supply ramp, then after EN has been high long enough to charge
* U and both state nodes, and has fallen again; the sequencer is kit cells, so
* its leakage counts
.param tramp=1u ten=3u toff=7u code=8
.include benches/harness.inc
.include build/seq/sequencer.spice
VSIG vins vcmb DC 0
* The kit's flip-flops hold sub-fC charges: with the default charge tolerance
* a step can land a master latch on the wrong side, so these runs use tight
* step control and a 2 ns maximum step.
.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16
.save v(xdut.u) v(xdut.v1) i(vdd) i(vddd)

.control
tran 20n 10u 0 2n uic
meas tran ird avg i(vdd) from=2u to=3u
meas tran irdd avg i(vddd) from=2u to=3u
meas tran u_high find v(xdut.u) at=6.9u
meas tran v1_high find v(xdut.v1) at=6.9u
meas tran iud avg i(vdd) from=9u to=10u
meas tran iudd avg i(vddd) from=9u to=10u
let ipd_ramp_ua = -1e6*(ird + irdd)
let ipd_run_ua = -1e6*(iud + iudd)
let ipd_vdd_run_ua = -1e6*iud
let ipd_vddd_run_ua = -1e6*iudd
let ipd_ua = ipd_ramp_ua
if ipd_run_ua gt ipd_ramp_ua
  let ipd_ua = ipd_run_ua
end
let charged = u_high gt 0.5 and v1_high gt 0.5
if charged
  echo "u_before_pd_v = $&u_high"
  echo "ipd_ramp_ua = $&ipd_ramp_ua"
  echo "ipd_run_ua = $&ipd_run_ua"
  echo "ipd_vdd_run_ua = $&ipd_vdd_run_ua"
  echo "ipd_vddd_run_ua = $&ipd_vddd_run_ua"
  echo "ipd_ua = $&ipd_ua"
end
.endc
.end

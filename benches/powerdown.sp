* calroot powerdown: VDD plus VDDD current with EN low and the clock running,
* first after the supply ramp, then after a full wake-up and EN falling again
.param tramp=1u ten=10u toff=32u code=8
.include benches/harness.inc
.include benches/logic_cosim.inc
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4
.save v(ready) i(vdd) i(vddd)

.control
tran 20n 40u uic
meas tran ird avg i(vdd) from=8u to=10u
meas tran irdd avg i(vddd) from=8u to=10u
meas tran ready_at when v(ready)=0.6 rise=1
meas tran iud avg i(vdd) from=38u to=40u
meas tran iudd avg i(vddd) from=38u to=40u
let ipd_ramp_ua = -1e6*(ird + irdd)
let ipd_run_ua = -1e6*(iud + iudd)
let ipd_vdd_run_ua = -1e6*iud
let ipd_vddd_run_ua = -1e6*iudd
let ipd_ua = ipd_ramp_ua
if ipd_run_ua > ipd_ramp_ua
  let ipd_ua = ipd_run_ua
end
if ready_at > 0
  echo "ipd_ramp_ua = $&ipd_ramp_ua"
  echo "ipd_run_ua = $&ipd_run_ua"
  echo "ipd_vdd_run_ua = $&ipd_vdd_run_ua"
  echo "ipd_vddd_run_ua = $&ipd_vddd_run_ua"
  echo "ipd_ua = $&ipd_ua"
end
.endc
.end

* calroot supply: active current of VDD and VDDD together after a wake-up, clock running
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include benches/logic_cosim.inc
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4
.save v(ready) i(vdd) i(vddd)

.control
tran 20n 30u uic
meas tran ready_at when v(ready)=0.6 rise=1
meas tran idd avg i(vdd) from=28u to=30u
meas tran iddd avg i(vddd) from=28u to=30u
let iactive_ua = -1e6*(idd + iddd)
let ivdd_ua = -1e6*idd
let ivddd_ua = -1e6*iddd
if ready_at > 0
  echo "iactive_ua = $&iactive_ua"
  echo "ivdd_ua = $&ivdd_ua"
  echo "ivddd_ua = $&ivddd_ua"
end
.endc
.end

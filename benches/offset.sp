* calroot offset: VOUT - VIN at VIN = VCM after a wake-up, untrimmed
.param tramp=1u ten=2u toff=1 code=8
.include benches/harness.inc
.include benches/logic_cosim.inc
VSIG vins vcmb DC 0
.option method=gear reltol=1e-4
.save v(vout) v(vin) v(ready)

.control
tran 20n 22u uic
meas tran ready_at when v(ready)=0.6 rise=1
meas tran vout_avg avg v(vout) from=21u to=22u
meas tran vin_avg avg v(vin) from=21u to=22u
let offset = 1000*(vout_avg - vin_avg)
if ready_at lt 20u
  echo "offset_mv = $&offset"
end
.endc
.end

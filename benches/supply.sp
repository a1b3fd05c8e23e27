* calroot supply: active current of VDD and VDDD together 4 us after EN, clock
* running; the sequencer is kit cells, so its own current counts. The clamp is
* still closed then, which moves no bias current, and the short run keeps the
* kit cells' slow transient within minutes.
.param tramp=1u ten=1.2u toff=1 code=8
.include benches/harness.inc
.include build/seq/sequencer.spice
VSIG vins vcmb DC 0
* The kit's flip-flops hold sub-fC charges: with the default charge tolerance
* a step can land a master latch on the wrong side, so these runs use tight
* step control and a 2 ns maximum step.
.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16
.save v(en) v(xdut.u) i(vdd) i(vddd)

.control
tran 20n 6.2u 0 2n uic
meas tran en_at when v(en)=0.6 rise=1
meas tran u_at find v(xdut.u) at=5.2u
meas tran idd avg i(vdd) from=5.2u to=6.2u
meas tran iddd avg i(vddd) from=5.2u to=6.2u
let iactive_ua = -1e6*(idd + iddd)
let ivdd_ua = -1e6*idd
let ivddd_ua = -1e6*iddd
let awake = en_at lt 1.3u and u_at gt 0.5
if awake
  echo "iactive_ua = $&iactive_ua"
  echo "ivdd_ua = $&ivdd_ua"
  echo "ivddd_ua = $&ivddd_ua"
end
.endc
.end

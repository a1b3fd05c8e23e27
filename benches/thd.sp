* calroot thd: 300 mVpp at 20 kHz after a wake-up, mid trim code; sequencer as XSPICE primitives mapped from the flow's netlist
.param tramp=1u ten=2u toff=1 code=8 amp=0.15
.include benches/harness.inc
.include build/seq/sequencer_xspice.spice
VSIG vins vcmb DC 0 SIN(0 {amp} 20k 22u)
.option method=gear reltol=1e-4
.save v(vout) v(ready)

.control
tran 20n 172u 0 50n uic
meas tran ready_at when v(ready)=0.6 rise=1
if ready_at lt 21u
  write thd.raw v(vout)
end
.endc
.end

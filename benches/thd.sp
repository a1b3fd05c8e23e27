* calroot thd: 300 mVpp at 20 kHz after a wake-up, mid trim code; sequencer as XSPICE primitives mapped from the flow's netlist
.param tramp=1u ten=2u toff=1 code=8 amp=0.15
.include benches/harness.inc
.include build/seq/sequencer_xspice.spice
* The sine starts at 12 us, after the clamp opens (8.1 to 8.3 us in the wakeup
* runs), and its last period, 22 to 72 us, is read: 10 us after the start,
* about nine time constants of the filter's poles. At typical, the 172 us
* deck this replaced (two periods from 72 us) gave -48.1884 dB in a clean-clone
* CI run, and a 122 us run of this deck gave -48.1884 dB from its last two
* periods and -48.1885 dB from its last period alone.
VSIG vins vcmb DC 0 SIN(0 {amp} 20k 12u)
.option method=gear reltol=1e-4
.save v(vout) v(ready)

.control
* The clock stops after 220 cycles (22 us), once READY is high. Past the
* count it reaches only the sequencer's XSPICE gates, which load nothing
* analog here, and each of its edges costs the solver several time points.
let vddd_level = @vddd[dc]
alter @vclks[pulse] = [ 0 $&vddd_level 0 20n 20n 30n 100n 220 ]
tran 20n 72u 0 50n uic
meas tran ready_at when v(ready)=0.6 rise=1
if ready_at lt 21u
  write thd.raw v(vout)
end
.endc
.end

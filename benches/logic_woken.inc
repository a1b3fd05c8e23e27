* the sequencer in its woken state, for the small-signal benches
* An operating point cannot pick the state of a flip-flop, so these benches use
* the sequencer's outputs after wake-up (PD and CLAMP low, READY high while EN
* is high) built from the same kit cells. The logic does not act during .ac or
* .noise, and the transient benches run the real sequence.

.subckt sequencer CLK EN BGOOD PD CLAMP READY VDDD VSS
XPD PD EN VDDD VSS sg13g2_inv_1
XCLAMP CLAMP EN VDDD VSS sg13g2_inv_1
XENB ENB EN VDDD VSS sg13g2_inv_1
XREADY READY ENB VDDD VSS sg13g2_inv_1
.ends sequencer

* Starting guesses near the woken state, so Newton converges without source
* stepping, which can fall back to a transient that leaves the bias unstarted
.nodeset v(xdut.xbias.ngate)=0.9 v(xdut.xbias.ncopy)=0.9 v(xdut.xbias.pgate)=2.1
.nodeset v(xdut.u)=0.9 v(xdut.v1)=0.9 v(xdut.v2)=0.9 v(vcm)=1.7 v(vout)=1.7

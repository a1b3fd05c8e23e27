* the sequencer in its woken state, for the small-signal benches
* An operating point cannot pick the state of a flip-flop, so these benches use
* the sequencer's outputs after wake-up (CLAMP_N and READY high while EN is high)
* built from kit cells. The logic does not act during .ac or .noise, and the
* transient benches run the real sequence.

.subckt sequencer CLK EN BGOOD CLAMP_N READY VDDD VSS
XENB ENB EN VDDD VSS sg13g2_inv_1
XCLAMP CLAMP_N ENB VDDD VSS sg13g2_inv_1
XREADY READY ENB VDDD VSS sg13g2_inv_1
.ends sequencer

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

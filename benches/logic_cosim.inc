* the sequencer as a digital model in d_cosim, for benches that only need it to act
* Inputs switch at half of VDDD; outputs drive VDDD levels with 1 ns edges.

.subckt sequencer CLK EN BGOOD PD CLAMP READY VDDD VSS
AIN [CLK EN BGOOD] [clk_d en_d bgood_d] sequencer_in
AMODEL [clk_d en_d bgood_d] [pd_d clamp_d ready_d] sequencer_logic
AOUT [pd_d clamp_d ready_d] [PD CLAMP READY] sequencer_out
.model sequencer_in adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd})
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer_cosim"]
.model sequencer_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
.ends sequencer

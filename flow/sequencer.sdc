# Sequencer constraints, 10 MHz CLK on VDDD

# CLK reaches the registers only through the NAND with EN, so they capture on
# its falling edge. The timer follows the clock through the gate, and the flow
# and seq_flow.py propagate it once the tree is built.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and level shifter loads
set inputs [get_ports {en bgood}]
set outputs [get_ports {clamp_n ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en bgood}]
set_load 0.005 $outputs

# EN and BGOOD have no timing relation to CLK. Their AND resets every register
# at any time, EN also gates the clock and the outputs, and BGOOD reaches no D
# pin. The input delay only anchors them, and the 10 ns bound replaces the
# cycle and recovery checks on every path they start. We drop their hold,
# removal and gating hold checks on purpose. At the gate EN can only shorten a
# low phase. When the reset lets go near an active edge, only the first
# synchroniser stage can go wrong, because its D is 1 while the reset value
# is 0. The second stage's D is the first stage, still 0 at that edge, and the
# count and both output registers keep their reset values until the second
# stage is high (the count advances only then, and the outputs decode counts
# of 64 and more).
set_input_delay -clock clk -max 2 $inputs
set_input_delay -clock clk -min 0 $inputs
set_max_delay 10 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# CLAMP_N and READY go to level shifters that nothing clocks. The output
# delay gives the registered CLAMP_N and READY half a period less 2 ns, from
# CLK's falling edge to the next rising one.
set_output_delay -clock clk -max 2 $outputs
set_output_delay -clock clk -min 0 $outputs

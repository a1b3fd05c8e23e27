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
set outputs [get_ports {pd clamp ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en bgood}]
set_load 0.005 $outputs

# EN and BGOOD have no timing relation to CLK. The input delay only anchors
# them, and the 10 ns bound replaces the cycle check on every path they start:
# BGOOD to its synchroniser, EN to the reset pins, the clock gate and the
# outputs. We drop their hold, removal and gating hold checks on purpose. At
# the gate EN can only shorten a low phase, and after EN rises only the first
# stages of the two synchronisers can change at the next edge, because every
# other register's next state equals its reset value until en_sync[1] rises.
set_input_delay -clock clk -max 2 $inputs
set_input_delay -clock clk -min 0 $inputs
set_max_delay 10 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# PD, CLAMP and READY go to level shifters that nothing clocks. The output
# delay gives the registered CLAMP and READY half a period less 2 ns, from
# CLK's falling edge to the next rising one.
set_output_delay -clock clk -max 2 $outputs
set_output_delay -clock clk -min 0 $outputs

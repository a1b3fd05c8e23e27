# Sequencer on the IHP SG13G2 standard cells, for OpenROAD-flow-scripts

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# timing repair at both corners of the kit's Liberty, the views that
# seq_flow.py judges
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The outputs drive level shifters beside the macro, and the inputs come from
# them, so the ports get no buffers of their own.
export DONT_BUFFER_PORTS = 1

# floorplan, fixed because the platform's power straps on TopMetal1 and
# TopMetal2 need a core at least 54 um on each side
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 holds on the clock tree as well. CTS would add
# a dummy load to balance the two leaf buffers, and the final report's image
# step hangs on its open output, so dummy loads are turned off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -dont_use_dummy_load

# The platform's tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in ahead of detailed routing, so the router's rule check covers it.
# Decap cells are left out because they break the spacing rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

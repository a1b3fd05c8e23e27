# calroot build: netlists from the schematics, the core layout, the sequencer
# from its RTL, then the tests and sign-off.

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
CELLS := gm_cell mirrors clamp bias lshift vcmgen outbuf hvshift lvshift seqsupply vddwatch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/sequencer.spice
SEQ_CELLS := build/seq/sequencer_cells.spice
SEQ_XSPICE := build/seq/sequencer_xspice.spice
SEQ_FLOW := build/seq/flow
SEQ_RESULTS := $(SEQ_FLOW)/results/ihp-sg13g2/sequencer/base
SEQ_FINAL := $(SEQ_RESULTS)/6_final.v
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_LIBERTY := $(addprefix $(KIT_CELLS)/lib/sg13g2_stdcell_,slow_1p08V_125C.lib typ_1p20V_25C.lib fast_1p32V_m40C.lib)
GUESS := build/op_guess/op_guess.inc
MODEL := build/model/calroot.osdi

.PHONY: all netlists seq seq-bench flow plots layout layout-png model thd-sweep sim check signoff test wakeup-cells op-guess crossings offset-groups headroom clean

all: netlists seq layout $(MODEL) $(GUESS)

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem; CI runs with an empty HOME
build/xschem/.home/.xschem:
	mkdir -p $@

build/xschem/%.spice: xschem/%.sch | build/xschem/.home/.xschem
	rm -f $@
	HOME=$(abspath build/xschem/.home) xschem -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile xschem/xschemrc -o $(abspath build/xschem) -N $*.spice $< >build/xschem/$*.log 2>&1 || true
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem gave no netlist for $*"; cat build/xschem/$*.log; exit 1; }

# core layout from the kit's device generators, and its LVS schematic. The
# magicrc path names the kit, since PDK may be set to another one outside.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/core.gds
CORE_SCHEMATIC := build/core/core.spice

layout: $(LAYOUT) $(CORE_SCHEMATIC)

$(LAYOUT): layout/core.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@ build/layout/core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl >build/layout/magic.log 2>&1 </dev/null
	@if [ ! -s build/layout/core_magic.gds ] || grep -q 'error\|Failure' build/layout/magic.log; then \
	  echo "magic wrote no core GDS"; tail build/layout/magic.log; exit 1; fi
	$(PYTHON) layout/extblock.py build/layout/core_magic.gds $@

$(CORE_SCHEMATIC): spice/core.spice $(NETLISTS)
	mkdir -p build/core
	cat spice/core.spice build/xschem/gm_cell.spice build/xschem/mirrors.spice build/xschem/clamp.spice >$@

# picture of the drawn core, committed as doc/core_layout.png
layout-png: $(LAYOUT)
	klayout -zz -r layout/snapshot.py -rd gds=$(LAYOUT) -rd png=doc/core_layout.png


seq: $(SEQ) $(SEQ_CELLS) $(SEQ_XSPICE)

# The stock flow on the sequencer, once. Its final netlist is the one that the GDS and
# LVS hold, and the port order comes from its synthesis netlist, which keeps the RTL's.
$(SEQ_FINAL): rtl/sequencer.sv flow/config.mk flow/sequencer.sdc $(wildcard flow/*.tcl) flow/seq_flow.py
	$(PYTHON) flow/seq_flow.py --flow-only --work $(SEQ_FLOW)

# kit cells, for the benches whose current counts, also under the name sequencer_cells
# for decks that hold another form as well
$(SEQ) $(SEQ_CELLS) &: $(SEQ_FINAL) flow/netlist.py
	$(PYTHON) flow/netlist.py $(SEQ_FINAL) --library $(KIT_CELLS)/spice/sg13g2_stdcell.spice \
	  --order $(SEQ_RESULTS)/1_2_yosys.v --def $(SEQ_RESULTS)/6_final.def \
	  --out sequencer=$(SEQ) --out sequencer_cells=$(SEQ_CELLS)

# XSPICE digital primitives with the Liberty delays of the three supply corners. The
# outputs ramp over at least 2 ns, because the Liberty's 0.3 ns ramps from a behavioural
# source stalled ngspice's time step at the fast corner.
$(SEQ_XSPICE): $(SEQ_FINAL) flow/xspice.py flow/liberty.py flow/netlist.py
	$(PYTHON) flow/xspice.py $(SEQ_FINAL) --library $(KIT_CELLS)/spice/sg13g2_stdcell.spice \
	  --order $(SEQ_RESULTS)/1_2_yosys.v $(KIT_LIBERTY:%=--liberty %) --min-ramp 2e-9 --out $@

# the Verilog-A model, compiled for ngspice
model: $(MODEL)

$(MODEL): model/calroot.va
	mkdir -p build/model
	openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# the sequencer's testbench and reset test in Icarus, as signoff runs them
seq-bench:
	$(PYTHON) benches/seq/seq_bench.py

# THD against amplitude and frequency on the model, transistor points beside it;
# rewrites runs/thd_sweep.md and runs/thd_sweep.csv
thd-sweep: all
	$(PYTHON) model/thd_sweep.py

# the sequencer through OpenROAD-flow-scripts: worst slack of slow and fast, and route violations
flow:
	$(PYTHON) flow/seq_flow.py

# the datasheet's plots from fresh runs and runs/thd_sweep.csv (matplotlib, outside CI)
plots: all
	$(PYTHON) doc/plots.py

# the main job: the ac bench at typical
sim: all
	signoff sim signoff/calroot.toml ac --corner tt

# the wake-up with the sequencer as kit cells, too long for CI
wakeup-cells: all
	signoff sim signoff/calroot.toml wakeup_cells --corner tt

# the small-signal benches' operating-point guess: the end state of a power-up
# transient at the slow corner, on the netlist that signoff simulates
GUESS_RUN := build/op_guess/run
GUESS_SOURCES := $(NETLISTS) $(LAYOUT) $(CORE_SCHEMATIC) spice/calroot.spice benches/op_guess.sp \
  benches/op_guess.py benches/harness.inc benches/logic_woken.inc signoff/calroot.toml

op-guess: $(GUESS)

$(GUESS): $(GUESS_SOURCES) | $(SEQ) $(SEQ_XSPICE)
	rm -rf $(GUESS_RUN) $@
	signoff sim signoff/calroot.toml op_guess --corner slow --out $(GUESS_RUN) >build/op_guess.log 2>&1 || { cat build/op_guess.log; exit 1; }
	@test -n "$$(find $(GUESS_RUN) -name op_guess.txt)" || { echo "op_guess: no end state written"; cat build/op_guess.log; exit 1; }
	$(PYTHON) benches/op_guess.py $$(find $(GUESS_RUN) -name op_guess.txt) $@

# each block's shortest bench at the crossings of the specification's ranges,
# outside CI; rewrites runs/crossings.md
crossings: all
	$(PYTHON) runs/crossings.py -j 3

# offset sigma of each device group, from the offset bench's samples at typical;
# rewrites runs/offset_groups.md
offset-groups: all
	signoff sim signoff/calroot.toml offset --corner tt --out build/offset_groups/base
	$(PYTHON) runs/offset_groups.py build/offset_groups/base/spec/offset build/offset_groups/groups --record runs/offset_groups.md

# vds - vdsat of every core device at slow, -40 C, around VCM, at the code the
# slow corner takes; rewrites runs/headroom.md
HEADROOM_CODE ?= 5
headroom: all
	$(PYTHON) runs/headroom.py --corner slow --code $(HEADROOM_CODE) --record runs/headroom.md

check:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the included limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: all check signoff

clean:
	rm -rf build

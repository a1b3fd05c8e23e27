# calroot build: netlists from the schematics, the sequencer from its RTL,
# then the tests and sign-off.

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
CELLS := gm_cell mirrors clamp bias lshift vcmgen outbuf hvshift lvshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/sequencer.spice
COSIM := build/seq/sequencer_cosim

.PHONY: all netlists seq sim check signoff test wakeup-cells op-guess clean

all: netlists seq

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

seq: $(SEQ) $(COSIM)

# digital model of the same RTL for benches that only need the logic to act
$(COSIM): rtl/sequencer.sv benches/sequencer_cosim.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ benches/sequencer_cosim.sv rtl/sequencer.sv

$(SEQ): rtl/sequencer.sv synth/sequencer.ys
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -s synth/sequencer.ys
	@grep -qi '^\.subckt sequencer' $@ || { echo "yosys gave no sequencer netlist"; exit 1; }

# the main job: the ac bench at typical
sim: all
	signoff sim signoff/calroot.toml ac --corner tt

# the wake-up with the sequencer as kit cells, too long for CI
wakeup-cells: all
	signoff sim signoff/calroot.toml wakeup_cells --corner tt

# regenerates benches/op_guess.inc, the operating-point guess of the small-signal
# benches, from a power-up transient at the slow corner; run after a circuit change
GUESS_RUN := build/signoff/calroot.sim.op_guess/spec/op_guess/slow
op-guess: all
	signoff sim signoff/calroot.toml op_guess --corner slow
	$(PYTHON) benches/op_guess.py $(GUESS_RUN)/op_guess.txt benches/op_guess.inc

check:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the included limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: all check signoff

clean:
	rm -rf build

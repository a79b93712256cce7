PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/liven_bank.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup cells rtl netlists schematics benches tt test unit signoff clean
all: cells rtl netlists benches

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem

cells: $(CELL_NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@

# sequencer on sky130_fd_sc_hd
rtl: build/rtl/sequencer.spice

build/rtl/sequencer.v: rtl/sequencer.sv rtl/synth.ys
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -s rtl/synth.ys

build/rtl/sequencer.spice: build/rtl/sequencer.v scripts/gate_to_spice.py
	$(PYTHON) scripts/gate_to_spice.py $< -o $@

# generated sources, committed beside their generators
GENERATED_CELLS := $(filter-out cells/bitcell.sch,$(wildcard cells/*.sch))
schematics: scripts/mksch.py
	$(PYTHON) scripts/mksch.py cells

BENCH_DECKS := benches/march.sp benches/access.sp benches/power.sp benches/wake.sp benches/sleep.sp
benches: $(BENCH_DECKS)
$(BENCH_DECKS) &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py benches

netlists: spice/row_decoder.spice spice/liven_bank.spice

spice/row_decoder.spice: scripts/gen_row_decoder.py
	$(PYTHON) $< -o $@

spice/liven_bank.spice: scripts/gen_top.py
	$(PYTHON) $< -o $@

# macro at tt
tt: setup all
	signoff sim $(CONFIG) march --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# a whole-macro run holds about 3 GB, so the runs are limited to fit 24 GB
SIGNOFF_JOBS ?= 6
signoff: all
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)

test: setup all unit signoff

clean:
	rm -rf build

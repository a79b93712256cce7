PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/liven_bank.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup cells rtl netlists benches tt test unit signoff clean
all: cells rtl netlists benches layout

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
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
rtl: build/rtl/sequencer.spice

build/rtl/synth.ys: rtl/synth.ys
	@mkdir -p $(dir $@)
	@test -f $(LIBERTY) || { echo "liberty not found: $(LIBERTY)" >&2; exit 1; }
	sed 's|\bLIBERTY$$|$(LIBERTY)|' $< > $@

build/rtl/sequencer.v: rtl/sequencer.sv build/rtl/synth.ys
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -s build/rtl/synth.ys

build/rtl/sequencer.spice: build/rtl/sequencer.v scripts/gate_to_spice.py
	$(PYTHON) scripts/gate_to_spice.py $< -o $@

# generated sources, committed beside their generators
BENCH_DECKS := benches/march.sp benches/access.sp benches/power.sp benches/wake.sp benches/sleep.sp
benches: $(BENCH_DECKS)
$(BENCH_DECKS) &: scripts/gen_benches.py build/rtl/sequencer.spice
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

# one run a core, and no more runs than the memory holds at about 3.5 GB a whole-macro run, because
# ngspice reports elapsed time as its analysis time and a bench's minutes are wall time
RUN_MEGABYTES := 3500
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); memory=$$(awk '/^MemTotal:/ {print int($$2 / 1024)}' /proc/meminfo); \
	fit=$$((memory / $(RUN_MEGABYTES))); [ $$fit -ge 1 ] || fit=1; echo $$((cores < fit ? cores : fit)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@echo "signoff runs at most $(SIGNOFF_JOBS) simulations at once"
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(SIGNOFF_JOBS) || status=1; done; exit $$status

test: setup all unit signoff

clean:
	rm -rf build

# column layout, drawn by a Magic script in batch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COLUMN_LEAVES := $(addprefix build/cells/,bitcell.spice precharge.spice sense.spice out_iso.spice write_driver.spice)

.PHONY: layout
layout: build/layout/column.mag build/layout/column.spice

build/layout/column.mag: $(wildcard layout/*.tcl)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl < /dev/null
	@test -s $@ && test -s build/layout/column.gds

# LVS netlist: the leaves and the column without its estimated bitline load
build/layout/column.spice: spice/column.spice $(COLUMN_LEAVES)
	@mkdir -p $(dir $@)
	{ echo '* column for LVS'; cat $(COLUMN_LEAVES); sed '/^CBL /d' $<; } > $@

doc/column_layout.png: build/layout/column.mag scripts/column_png.py
	klayout -zz -r scripts/column_png.py -rd gds=build/layout/column.gds -rd png=$@

# corner crossings, run once outside CI and recorded in doc/crossings.rst
# one job by default, because each of the five sleep runs holds about 3.3 GB and they must not overlap
CROSSINGS_JOBS ?= 1
CROSSINGS_OUT ?= build/crossings

.PHONY: crossings
crossings: all layout
	signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)

# sequencer through the stock OpenROAD flow, with its routing and corner slack
.PHONY: flow
flow:
	flow/sequencer.sh build/flow
	$(PYTHON) scripts/flow_report.py --read build/flow

# access model over the whole supply and temperature range at tt, run outside CI
MODEL_SWEEP_OUT ?= build/model_sweep

.PHONY: model-sweep
model-sweep: all
	signoff sim $(CONFIG) model --corner tt --at vdd=1.62,1.71,1.8,1.89,1.98 --at temp=-40,0,27,85,125 -j 2 --out $(MODEL_SWEEP_OUT)
	$(PYTHON) model/sweep.py $(MODEL_SWEEP_OUT) --table doc/model_sweep.csv --curve doc/model_access.png

# active power over the supply range at tt, run outside CI; signoff sim exits 1 where a supply's power
# is over the limit, which is a figure to record here, so the script alone judges that every run ended
POWER_SWEEP_OUT ?= build/power_sweep
POWER_SWEEP_VDD := 1.62,1.71,1.8,1.89,1.98

.PHONY: power-sweep
power-sweep: all
	-signoff sim $(CONFIG) power --corner tt --at vdd=$(POWER_SWEEP_VDD) -j 5 --out $(POWER_SWEEP_OUT)
	$(PYTHON) scripts/power_sweep.py $(POWER_SWEEP_OUT) --supplies $(POWER_SWEEP_VDD) --table doc/power_sweep.csv --curve doc/plots/active_power_supply.png

# datasheet curves from the last signoff run of both configurations
.PHONY: plots
plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/liven_bank build/signoff/column --out doc/plots --limits signoff/liven_bank.limits.toml

# datasheet table from the last signoff run of both configurations
.PHONY: datasheet
datasheet: plots
	$(PYTHON) scripts/datasheet_table.py build/signoff/liven_bank build/signoff/column --out doc/datasheet_rows.rst

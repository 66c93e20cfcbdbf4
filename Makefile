LEAVES := bias_mirror unit_cell latch_driver rdac ota_core ota_boost_n ota_boost_p clock_gen sc_network vset_filter
XSCHEM_LEAVES := $(filter $(LEAVES),$(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(XSCHEM_LEAVES:%=build/netlist/%.spice)

KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all setup netlists rtl gates logic test check demo clean

all: netlists rtl gates layout

rtl: build/rtl/dwa_cosim.vvp build/rtl/dwa_cosim_no_interval.vvp

gates: build/netlist/dwa_gates_no_interval.spice

# the DWA logic's self-checking testbench and reset test, as the sign-off logic bench runs them
logic:
	python3 -m scripts.logic_bench

netlists: $(NETLISTS)

# xschem comments out the .subckt lines of its top cell, so they are restored for the levels above.
# It also leaves the cell's parameters off that line, so their defaults are taken from the template
# in the schematic's symbol properties.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	params="$$(sed -n 's/^template="name=[^ "]*\(.*\)"$$/\1/p' $<)"; \
	sed -i -e "s/^\*\*\.subckt \(.*\)/.subckt \1$$params/" -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in xschem ngspice iverilog yosys magic openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME has no OpenROAD flow" >&2; exit 1; }

test: setup
	python3 -m pytest -q tests

# the whole chain at tt from power-up with code 8 (8 us, a few minutes), and its plot. The logic is
# the build with the start-up interval at 0, so that the step to level 8 falls inside the run.
demo: setup all
	signoff sim sweeps/demo.toml demo --corner tt
	python3 -m scripts.plot_vset build/signoff/demo.sim.demo/spec/demo/tt/demo.dat build/demo_vset.png "power-up with code 8, tt, extracted array, logic with start-up interval 0 (product 48)"
	@echo "plot: build/demo_vset.png"

# the project's tests, then every sign-off configuration whole; the open items are printed last
check: setup all test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# THE DWA LOGIC
# The product build holds level 0 through its start-up interval after reset, and the sequencing
# decks run it. The decks that read steady-state figures start after the interval has passed, so
# they run builds with the interval at 0.
build/rtl/dwa_cosim.vvp: rtl/dwa.sv rtl/dwa_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/dwa_cosim_no_interval.vvp: rtl/dwa.sv rtl/dwa_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -P dwa_cosim.STARTUP_CYCLES=0 -o $@ $^

# the DWA pointer in the kit's cells with no interval, for the power bench
build/netlist/dwa_gates_no_interval.spice: rtl/dwa.sv scripts/dwa_gates.tcl scripts/gates_to_spice.py
	@mkdir -p build/rtl build/netlist
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -c scripts/dwa_gates.tcl
	python3 scripts/gates_to_spice.py build/rtl/dwa_gates_no_interval.json $(KIT_CELLS)/spice/sg13g2_stdcell.spice dwa $@

# the DWA pointer through the stock OpenROAD flow, timed at the kit's slow and fast libraries
.PHONY: flow
flow:
	python3 -m scripts.flow

# the drawn core; Magic exits 0 even when the script stops, so the rule checks for the GDS
.PHONY: layout layout-png
layout:
	@rm -f build/layout/unit_array.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/unit_array.tcl </dev/null
	@test -s build/layout/unit_array.gds || { echo "layout/unit_array.tcl wrote no GDS" >&2; exit 1; }

layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/unit_array.gds doc/unit_array.png

# SWEEPS OUTSIDE CI
# Each writes its document in doc/. A figure that misses is recorded there, and only a run
# that could not be made fails the target.
SWEEP_CORES ?= 2

.PHONY: crossed mismatch systematic sequence iref datasheet

crossed: setup all
	python3 -m scripts.crossed_table --cores $(SWEEP_CORES)

# the set-point over 30 fixed-seed mismatch samples at tt level 4 and at the corner and level with the
# largest error in the runs of the last make systematic, which must be there (up to 60 runs of about
# 5 CPU-minutes)
mismatch: setup all
	python3 -m scripts.mismatch_table --cores $(SWEEP_CORES)

# the set-point without mismatch at levels 0, 4 and 8 at every corner (about 75 CPU-minutes)
systematic: setup all
	python3 -m scripts.systematic_table --cores $(SWEEP_CORES)

# both supply orders at power-up with the product logic, whole chain at tt, ss_cold and ff_hot
# (50 us, about 40 CPU-minutes each)
sequence: setup all
	@mkdir -p build/sequence
	python3 -c 'from pathlib import Path; from scripts.sweep_runs import source_commit; Path("build/sequence/runs.commit").write_text(source_commit() + "\n")'
	signoff sim sweeps/sequence.toml sequence_analog_first sequence_logic_first -j 6 --out build/sequence/runs

# the psrr bench with 0 and 1 pF from the IREF pin to VSS at every corner, and 3 pF at tt (11 runs
# of about 3 CPU-minutes)
iref: setup all
	python3 -m scripts.iref_table --cores $(SWEEP_CORES)

# the datasheet's tables and plots, from a whole sign-off run (its spec folder) and the sequencing runs
RUN ?= build/signoff/ranked_vset/spec
RUN_NAME ?= signoff run signoff/ranked_vset.toml
datasheet:
	python3 -m scripts.datasheet --values $(RUN)/values.csv --run "$(RUN_NAME)" --sequence build/sequence/runs
	python3 -m scripts.datasheet_plots --run $(RUN) --sequence build/sequence/runs --label "$(RUN_NAME)"

# the precharge lines of the ripple and psrr decks, from the model with its parameters at tt
.PHONY: precharge
precharge: setup all
	signoff sim signoff/ranked_vset.toml model_biquad --corner tt --out build/precharge
	python3 -m scripts.precharge build/precharge/spec/model_biquad/tt/parameters.json

# BEHAVIOURAL MODEL RECORDS OUTSIDE CI
# The model bench at tt and 30 unit_match mismatch samples (runs in build/model_records), then
# doc/model_records.md and the datasheet's spectrum from the same parameters.
.PHONY: model-records

model-records: setup all
	python3 -m scripts.model_records --cores $(SWEEP_CORES)
	python3 -m scripts.plot_model_spectrum build/model_records/model/spec/model/tt/parameters.json doc/model_spectrum.png

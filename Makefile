# ==============================================================================
# Makefile  build, simulate and sign off dhatu
# ==============================================================================
PYTHON_SYSTEM ?= python3
PYTHON_EXE    ?= $(PYTHON_SYSTEM)
VENV          := .venv
PYTHON        := $(VENV)/bin/python
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER        ?= tt
BENCH         ?= function

.PHONY: all venv logic flow layout layout-plot model model-fit inl-fine sfdr sim test check crossings inl-temperature plots clean

all: venv logic layout model
	signoff sim signoff/dhatu.toml $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
# The committed circuit/ctrl.spice must equal what the synthesis gives now.
logic: build/ctrl/ctrl.spice build/ctrl/cells.spice
	cmp -s build/ctrl/ctrl.spice circuit/ctrl.spice || \
	  { echo "circuit/ctrl.spice is stale: cp build/ctrl/ctrl.spice circuit/"; exit 1; }

build/ctrl/ctrl.v: rtl/ctrl.sv rtl/synth.ys
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -s rtl/synth.ys -p "write_verilog -noattr -noexpr $@" -l build/ctrl/yosys.log

build/ctrl/ctrl.spice: build/ctrl/ctrl.v rtl/ctrl_spice.py
	$(PYTHON_SYSTEM) rtl/ctrl_spice.py --netlist $< --output $@

# The kit's layouts of the cells in ctrl.spice, extracted by Magic, which the
# benches simulate in place of the kit's schematic cell netlists.
build/ctrl/cells.spice: circuit/ctrl.spice rtl/ctrl_cells.py
	mkdir -p build/ctrl
	$(PYTHON_SYSTEM) rtl/ctrl_cells.py --netlist $< --output $@

# Stock OpenROAD flow on the logic, a few minutes, into build/flow
flow: venv
	$(PYTHON) flow/run_flow.py

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py circuit/core.spice circuit/input_pairs.spice circuit/summing.spice
	mkdir -p build/layout
	$(PYTHON_EXE) layout/core.py $@

layout-plot: build/layout/core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/plots/core_layout.png 480

# ------------------------------------------------------------------------------
# Behavioural model and its records
# ------------------------------------------------------------------------------
# The records use the fit that the model bench makes at tt, from its own run.
MODEL_FIT := build/model/fit/spec/model/tt

model: build/model/dhatu.osdi

build/model/dhatu.osdi: model/dhatu.va
	mkdir -p build/model
	openvaf $< -o $@

model-fit: $(MODEL_FIT)/dhatu_fit.model

$(MODEL_FIT)/dhatu_fit.model: build/model/dhatu.osdi build/layout/core.gds $(VENV)/.done build/ctrl/cells.spice \
                              dhatu/model_bench.py dhatu/fit.py $(wildcard circuit/*.spice) \
                              benches/settle.sp benches/loads.spice
	signoff sim signoff/dhatu.toml model --corner tt --out build/model/fit
	test -s $@

inl-fine: model-fit
	$(PYTHON) -m dhatu.model_records inl $(MODEL_FIT) doc/records/inl_fine.txt

sfdr: model-fit
	$(PYTHON) -m dhatu.model_records sfdr $(MODEL_FIT) doc/records/sfdr.txt

# ------------------------------------------------------------------------------
# Simulation and sign-off
# ------------------------------------------------------------------------------
sim: venv build/ctrl/cells.spice
	signoff sim signoff/dhatu.toml $(BENCH) --corner $(CORNER)

test: venv
	$(PYTHON) -m pytest -q tests

check: test logic layout model
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

# ------------------------------------------------------------------------------
# Range crossings, outside CI
# ------------------------------------------------------------------------------
CROSSINGS        := slow_cold fast_hot_low slow_rc_low fast_rc_high
CROSSING_BENCHES := startup settle ugf loop testbus disabled

crossings: venv logic
	mkdir -p build
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner; \
	  done; \
	  signoff sim benches/crossings.toml inl --corner $$corner --samples 0; \
	done 2>&1 | tee build/crossings.log

# ------------------------------------------------------------------------------
# INL over temperature with each sample's 27 C code, outside CI
# ------------------------------------------------------------------------------
# The inl bench finds each sample's code at 27 C and sweeps at the given
# temperature, so one run at tt covers both ends of the range. signoff sim
# exits 1 on a missed row, which the record keeps; the last line fails the
# target if no row was printed.
inl-temperature: venv logic layout
	-signoff sim signoff/dhatu.toml inl --corner tt --at temp=-40,125 \
	  --out build/inl_temperature > build/inl_temperature.log 2>&1
	cat build/inl_temperature.log
	{ echo "# make inl-temperature, which runs: signoff sim signoff/dhatu.toml inl --corner tt --at temp=-40,125"; \
	  echo "# written by the Makefile from the run's row lines; transistors with the drawn core"; \
	  grep '^row ' build/inl_temperature.log; } > doc/records/inl_temperature.txt
	grep -q '^row inl_mismatch' doc/records/inl_temperature.txt

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Reads the tt runs of settle, ugf and inl (make sim BENCH=...) and a spectrum
# record given as SFDR_RECORD. PLOTS picks a subset, for example PLOTS=ugf,inl.
PLOTS       ?= settle,ugf,inl,spectrum
SFDR_RECORD ?= build/model/sfdr_record.txt

plots: venv
	$(PYTHON) doc/plots/make_plots.py --only $(PLOTS) $(if $(SFDR_RECORD),--spectrum $(SFDR_RECORD))

clean:
	rm -rf build spec

BUILD := build
PYTHON := python3
VENV := $(BUILD)/venv
CONFIG := signoff/batram.toml

GENERATED := cells/sram_core.spice cells/batram.spice benches/energy/batram_metered.spice \
	benches/read.vec \
	benches/read_schedule.inc benches/array_start.inc benches/core_start.inc \
	benches/retention/retention.vec benches/retention/retention_schedule.inc

.PHONY: all netlists check-generated test bist bitcell200 retention plots clean

all: $(BUILD)/rtl/bist_cosim.so layout

# GENERATED NETLISTS AND STIMULUS
netlists:
	$(PYTHON) scripts/gen_core.py cells/sram_core.spice
	$(PYTHON) scripts/gen_batram.py cells/batram.spice benches/energy/batram_metered.spice
	$(PYTHON) benches/read_stimulus.py benches
	$(PYTHON) benches/array_start.py benches
	$(PYTHON) benches/retention/stimulus.py benches/retention

# The committed copies must equal what the scripts type out now.
check-generated:
	rm -rf $(BUILD)/generated
	mkdir -p $(BUILD)/generated
	$(PYTHON) scripts/gen_core.py $(BUILD)/generated/sram_core.spice
	$(PYTHON) scripts/gen_batram.py $(BUILD)/generated/batram.spice \
		$(BUILD)/generated/batram_metered.spice
	$(PYTHON) benches/read_stimulus.py $(BUILD)/generated
	$(PYTHON) benches/array_start.py $(BUILD)/generated
	$(PYTHON) benches/retention/stimulus.py $(BUILD)/generated
	for file in $(GENERATED); do \
		cmp $$file $(BUILD)/generated/$$(basename $$file) || exit 1; \
	done

# BIST FOR D_COSIM
# vlnggen names the library after the first source ending in .v, so the
# wrapper is linked in under that name. The grep stops the build if Verilator
# ever lists the input vectors in another order than the deck expects.
$(BUILD)/rtl/bist_cosim.so: rtl/bist_cosim.sv rtl/bist.sv
	rm -rf $(BUILD)/rtl/bist_cosim_obj_dir $@
	mkdir -p $(BUILD)/rtl
	ln -sf $(abspath rtl/bist_cosim.sv) $(BUILD)/rtl/bist_cosim.v
	cd $(BUILD)/rtl && ngspice vlnggen -- --top-module bist_cosim \
		bist_cosim.v $(abspath rtl/bist.sv)
	grep -o "control\|qb_levels\|q_levels" $(BUILD)/rtl/bist_cosim_obj_dir/inputs.h \
		| paste -sd " " | grep -qx "control q_levels qb_levels"
	test -f $@

# TESTS
$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

test: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

# LAYOUT
# The venv that the tests use holds gdstk too (requirements.txt).
.PHONY: layout layout-png
layout: $(VENV)/bin/pytest
	$(VENV)/bin/python layout/sram_core.py $(BUILD)/layout/sram_core.gds
	$(VENV)/bin/python layout/column.py $(BUILD)/layout

# The committed pictures; KLayout's Python module is in $(PYTHON_EXE).
layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py $(BUILD)/layout/sram_core.gds doc/sram_core.png
	$(PYTHON_EXE) layout/plot_column.py $(BUILD)/layout doc/column_stack.png

# SIGN-OFF RUNS
# Every target that calls signoff draws the layouts first, because the
# configurations name the GDS files under build/layout.

# MAIN JOB: the BIST on the whole macro at typical
bist: $(BUILD)/rtl/bist_cosim.so layout
	signoff sim $(CONFIG) bist --corner tt

# Bitcell margins with 200 mismatch samples, run outside CI
bitcell200: layout
	signoff sim $(CONFIG) read_snm write_trip hold_snm -j 2 --samples 200 \
		--out $(BUILD)/signoff/bitcell200

# Data retention at 1.0 V with CLK held low, run outside CI. Words are
# written at 1.62 V at both corners.
retention: layout
	signoff sim benches/retention/retention.toml retention --corner ss_hot,ff_cold \
		--at vdd=1.62 -j 2 --out $(BUILD)/retention

# DATASHEET PLOTS
# Drawn from one finished run of signoff/batram.toml; RUN_LABEL names that run
# on every plot, for example make plots RUN_LABEL="CI run of 2026-12-25".
PLOT_VENV := $(BUILD)/plotvenv
RUN := $(BUILD)/signoff/batram
RUN_LABEL ?= $(error give RUN_LABEL, the name of the run in $(RUN))

$(PLOT_VENV)/bin/python: requirements-plots.txt
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --no-cache-dir --quiet -r requirements-plots.txt
	touch $@

plots: $(PLOT_VENV)/bin/python
	$(PLOT_VENV)/bin/python scripts/plot_datasheet.py $(RUN) doc/plots "$(RUN_LABEL)"

clean:
	rm -rf $(BUILD)

# Rail-to-rail unity-gain buffer

SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETTLE_RUNS := build/signoff/buffer.sim.settle/spec/settle
SETTLE_CORNER := slow_hot
MACRO_GDS := build/layout/buffer.gds
CROSSING_CONFIGS := crossings/crossings.toml crossings/devices.toml
JOBS ?= 2

.PHONY: sim check test layout signoff datasheet rules pending clean hold-at-capacitor results crossings \
	distortion-mismatch distortion-sweep

# Python packages in a virtual environment of the project's own, made on first
# use from whichever python3 comes first on PATH. Commands that signoff starts
# (the model bench) find it first on PATH too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# settling error at slow_hot, both modes
sim: doc/settling_error.png

# sim exits non-zero when any settle row misses, which make check reports;
# the plot needs only fresh waveforms, and the plot script rejects missing ones
doc/settling_error.png: circuit/*.spice layout/*.tcl benches/settle.sp signoff/buffer.toml tools/plot_step.py $(VENV)/installed
	$(MAKE) layout
	rm -f $(SETTLE_RUNS)/$(SETTLE_CORNER)_low_power_*/step.txt
	-$(SIGNOFF) sim signoff/buffer.toml settle --corner $(SETTLE_CORNER) --samples 0
	$(PYTHON) tools/plot_step.py $(SETTLE_RUNS)/$(SETTLE_CORNER)_low_power_0/step.txt \
		$(SETTLE_RUNS)/$(SETTLE_CORNER)_low_power_1/step.txt $@ --corner $(SETTLE_CORNER)

# unit tests, the drawn leaves and macro, every configuration, the datasheet
# from those runs, the rules measured on the macro, then the open items
check: test layout signoff datasheet rules pending

test: $(VENV)/installed
	$(PYTHON) -m pytest -v -s tests

signoff: $(VENV)/installed
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Leaf layouts, then the macro, each from its script in one folder. Magic
# keeps the instances of an old cell on load, so a cell's own files go first
# (the whole folder when every cell is built), and Magic's GDS lacks the
# resistors' EXTBlock, which tools/extblock.py adds. Cells that a script
# writes besides its top cell begin with the top cell's name or with unit_.
LAYOUT_ALL := core output_stage bias buffer
LAYOUT_CELLS ?= $(LAYOUT_ALL)

layout: $(VENV)/installed
	@if [ "$(LAYOUT_CELLS)" = "$(LAYOUT_ALL)" ]; then rm -rf build/layout; fi
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		script=layout/$$cell.tcl; \
		test -f $$script || { echo "layout: no $$script" >&2; exit 1; }; \
		echo "== layout $$cell"; \
		rm -f build/layout/$$cell.mag build/layout/$$cell.gds build/layout/$${cell}_*.mag; \
		(cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
			../../$$script </dev/null >$$cell.log 2>&1) || { cat build/layout/$$cell.log; exit 1; }; \
		grep "^$$cell.tcl" build/layout/$$cell.log; \
		test -s build/layout/$$cell.mag && test -s build/layout/$$cell.gds || exit 1; \
		$(PYTHON) tools/extblock.py build/layout/$$cell.gds --cell $$cell || exit 1; \
	done

# picture of the drawn macro, from the GDS that make layout writes
doc/buffer_layout.png: layout/*.tcl tools/plot_layout.py $(VENV)/installed
	$(MAKE) layout
	$(PYTHON) tools/plot_layout.py build/layout/buffer.gds $@

pending:
	@echo "== signoff/pending"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "nothing is open"; fi

clean:
	rm -rf build

# sampling-switch case with inn tied at the capacitor, which the datasheet
# warns against; expected to miss the hold rows
hold-at-capacitor:
	$(SIGNOFF) sim signoff/buffer.toml hold --corner slow_cold --samples 0 --at tap=1

# latch-up tie distance and wide-metal spacing on the whole macro
rules: $(VENV)/installed
	@test -f $(MACRO_GDS) || { echo "rules: no $(MACRO_GDS); make layout writes it" >&2; exit 1; }
	$(PYTHON) tools/rules.py $(MACRO_GDS) --cell buffer

# README table from the last signoff run of each configuration
results: $(VENV)/installed
	$(PYTHON) -m tools.results_table

# datasheet tables and plots from the last signoff runs and the model's
# figures, failing on a missing run or model file
datasheet: $(VENV)/installed
	$(PYTHON) -m tools.datasheet
	$(PYTHON) -m tools.datasheet_plots

# Each bench once at every crossing outside CI: the buffer's on the whole
# extracted macro, the device operating points on the schematic. A run that
# misses a row exits non-zero but still leaves its values, so the loop goes on
# and doc/crossings.md records the miss; a run that leaves no values fails.
crossings: $(VENV)/installed
	$(MAKE) layout
	rm -rf build/crossings
	@for corner in $$($(PYTHON) -m tools.crossings --list); do \
		for config in $(CROSSING_CONFIGS); do \
			name=$$(basename $$config .toml); \
			mkdir -p build/crossings/$$name; \
			echo "== crossing $$corner, $$config"; \
			$(SIGNOFF) sim -j $(JOBS) --out build/crossings/$$name/$$corner $$config \
				$$($(PYTHON) -m tools.crossings --arguments $$config) --corner $$corner --samples 0 \
				2>&1 | tee build/crossings/$$name/$$corner.log | grep '^row ' || true; \
		done; \
	done
	$(PYTHON) -m tools.crossings --output doc/crossings.md

# Distortion records outside CI, on the whole extracted macro: 40 fixed-seed
# mismatch samples at typical and slow_hot (fast mode, 10 kHz), and the
# nominal netlist from 1 kHz to 200 kHz in both modes at typical. A stretch
# row gates nothing, so a failed run shows as missing values in the record.
DISTORTION_CONFIG := records/distortion.toml
DISTORTION_RUNS := build/distortion

# Run one record's bench and write its record: kind, then the samples to draw
define distortion_record
	$(MAKE) layout
	mkdir -p $(DISTORTION_RUNS)
	/usr/bin/time -f "%U %S" -o $(DISTORTION_RUNS)/$(1).cpu \
		$(SIGNOFF) sim -j $(JOBS) --out $(DISTORTION_RUNS)/$(1) $(DISTORTION_CONFIG) \
		distortion_$(1) --samples $(2)
	$(PYTHON) -m tools.distortion_records $(1) $(DISTORTION_RUNS)/$(1)/spec/values.csv \
		--output doc/distortion_$(1).md --command "make distortion-$(1)" \
		--cpu $(DISTORTION_RUNS)/$(1).cpu
endef

distortion-mismatch: $(VENV)/installed
	$(call distortion_record,mismatch,40)

distortion-sweep: $(VENV)/installed
	$(call distortion_record,sweep,0)
	$(PYTHON) -m tools.plot_distortion doc/distortion_sweep.md doc/distortion.png

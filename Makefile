# ABALUN build, tests and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := $(wildcard analog/*.sp)

.PHONY: all rtl netlists layout layout-plots test pytest signoff loop loop-presets pump-buffer lock crossings tables phase-noise temperature quadrature-mc datasheet flow clean

all: rtl netlists layout

# Compile the modulator for the co-simulated benches, and the control logic
rtl: build/rtl/mash111.vvp build/rtl/abalun_ctrl.vvp

build/rtl/mash111.vvp: rtl/mash111.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Check that the control logic compiles and synthesises
build/rtl/abalun_ctrl.vvp: $(wildcard rtl/*.sv)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^
	yosys -q -p "read_slang $^ --top abalun_ctrl; synth -top abalun_ctrl"

# Draw the CML dividers with Magic
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DIVIDERS := cml_div2 cml_quad_div2

layout: $(DIVIDERS:%=build/layout/%.gds) $(DIVIDERS:%=build/layout/%.merged.spice)

build/layout/%.gds: layout/%.tcl layout/cml_divider.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -n 20 build/layout/$*.log; exit 1)
	@! grep "^Error" build/layout/$*.log
	@test -f $@

# Extract each divider finger by finger, then merge its parallel fingers for the benches
.SECONDARY: $(DIVIDERS:%=build/layout/%.fingers.spice)
build/layout/%.fingers.spice: build/layout/%.gds layout/extract.tcl
	@rm -f $@ build/layout/$*_flat.ext
	CELL=$* FOLDER=build/layout $(MAGIC) layout/extract.tcl < /dev/null > build/layout/$*.extract.log 2>&1 \
		|| (tail -n 20 build/layout/$*.extract.log; exit 1)
	@! grep "^Error" build/layout/$*.extract.log
	@test -s $@

build/layout/%.merged.spice: build/layout/%.fingers.spice layout/merge_fingers.py analog/%.sp
	@rm -f $@
	$(PYTHON) layout/merge_fingers.py $* $< analog/$*.sp $@ --ext build/layout/$*_flat.ext

# Plot the drawn dividers into doc
layout-plots: layout
	$(or $(PYTHON_EXE),python3) tools/plot_layout.py $(DIVIDERS:%=build/layout/%.gds)

# Check the blocks against the house netlist rules
netlists: build/netlists.ok

build/netlists.ok: $(BLOCKS) tools/lint_blocks.py
	@mkdir -p $(@D)
	$(PYTHON) tools/lint_blocks.py $(BLOCKS)
	@touch $@

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Run every configuration whole; only SIGNOFF PASS or OPEN lets this pass
# The whole IP starts first on all cores but one, and the divider configurations run one after
# another on the last core, so that no more benches run at once than there are cores.
IP_CONFIG := signoff/abalun.toml
SIDE_CONFIGS := $(filter-out $(IP_CONFIG),$(CONFIGS))

signoff:
	@mkdir -p build
	@if [ $(JOBS) -gt 1 ]; then ip_jobs=$$(( $(JOBS) - 1 )); else ip_jobs=1; fi; \
	echo "signoff run $(IP_CONFIG) -j $$ip_jobs, log in build/signoff-abalun.log"; \
	signoff run $(IP_CONFIG) -j $$ip_jobs > build/signoff-abalun.log 2>&1 & \
	ip=$$!; \
	if [ $(JOBS) -le 1 ]; then wait $$ip; fi; \
	for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config -j 1, log in build/signoff-$$name.log"; \
		signoff run $$config -j 1 > build/signoff-$$name.log 2>&1; \
	done; wait
	@status=0; \
	for config in $(IP_CONFIG) $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/signoff-$$name.log; \
		tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# Run the whole transistor loop at tt by itself, outside CI
loop:
	signoff sim signoff/abalun.toml loop --corner tt --out build/loop

# Run the logic's stock OpenROAD flow and its timing, violations and power by themselves
# The flow has no process corner, so it runs once, under tt's name.
flow:
	signoff sim signoff/abalun.toml flow --corner tt --out build/flow

# Run the whole transistor loop at tt with its presets as built and moved by +1 and -1 mV, outside CI
# The three runs go side by side, each with its fit in a second thread.
PRESET_SHIFTS := 0 1 -1
loop-presets:
	@mkdir -p build
	@for shift in $(PRESET_SHIFTS); do \
		echo "loop at tt, presets moved by $$shift mV, log in build/loop-presets$$shift.log"; \
		LOOP_PRESET_SHIFT_MV=$$shift signoff sim signoff/abalun.toml loop --corner tt --out build/loop-presets$$shift \
			> build/loop-presets$$shift.log 2>&1 & \
	done; status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	for shift in $(PRESET_SHIFTS); do \
		echo "presets moved by $$shift mV:"; grep -E '^row |^# the model puts|^SIGNOFF' build/loop-presets$$shift.log || status=1; \
	done; exit $$status

# Check the pump's dummy buffer and steering currents at the cold and hot ends, outside CI
pump-buffer:
	$(PYTHON) benches/pump_buffer.py --out build/pump-buffer
	$(PYTHON) benches/pump_buffer.py --currents --out build/pump-buffer-currents

# Run each block's shortest bench at the corner crossings, outside CI
crossings:
	$(PYTHON) tools/crossings.py

# Fit the model at each corner into the logic bench's tables
tables:
	@for corner in tt ss_hot ff_cold; do \
		signoff sim signoff/abalun.toml model --corner $$corner --out build/tables-$$corner || exit 1; \
		$(PYTHON) tools/corner_tables.py build/tables-$$corner || exit 1; \
	done

# Plot phase noise by source at ss_hot from a model run
phase-noise:
	signoff sim signoff/abalun.toml model --corner ss_hot --out build/model-ss_hot
	$(PYTHON) tools/plot_phase_noise.py build/model-ss_hot/spec/model/ss_hot doc/phase_noise_ss_hot.png \
		"Phase noise at 800 MHz by source, ss_hot (model, schematic fit)"

# Calibrate at each corner and supply end with the worst lock point, then step the temperature
# Six runs, three at a time, each in its own folder; doc/temperature.rst is written from them.
TEMPERATURE_RUNS := tt:1.71 tt:1.89 ss_hot:1.71 ss_hot:1.89 ff_cold:1.71 ff_cold:1.89
TEMPERATURE_CELLS := "coil", "vco", "cml_div2", "cml_quad_div2", "bias", "cp", "vforce", "loop_filter"
temperature:
	@mkdir -p build
	sed -e '/^\[\[bench\]\]/,$$d' signoff/abalun.toml > build/temperature.toml
	printf '[[bench]]\nname = "temperature"\ncommand = "python3 benches/temperature.py"\ncell = [%s]\nminutes = 40\n' \
		'$(TEMPERATURE_CELLS)' >> build/temperature.toml
	@status=0; printf '%s\n' $(TEMPERATURE_RUNS) | xargs -P 3 -I RUN sh -c 'corner=$${1%%:*}; vdd=$${1#*:}; \
		out=build/temperature-$$corner-$$vdd; rm -rf $$out; echo "temperature at $$corner, $$vdd V, log in $$out.log"; \
		TEMPERATURE_VDD=$$vdd signoff sim build/temperature.toml temperature --corner $$corner --out $$out \
			> $$out.log 2>&1 && test -s $$out/spec/temperature/$$corner/temperature.json \
			|| { echo "temperature at $$corner, $$vdd V failed:"; tail -n 20 $$out.log; exit 1; }' sh RUN || status=1; \
	$(PYTHON) tools/temperature_table.py $(foreach run,$(TEMPERATURE_RUNS),build/temperature-$(subst :,-,$(run))) \
		> doc/temperature.rst.new && mv doc/temperature.rst.new doc/temperature.rst || status=1; \
	exit $$status

# Record the quadrature spread of 200 mismatch samples at tt
QUADRATURE_SAMPLES ?= 200
quadrature-mc:
	signoff sim signoff/abalun.toml quadrature --corner tt --samples $(QUADRATURE_SAMPLES) -j $(JOBS) --out build/quadrature-mc
	$(PYTHON) tools/quadrature_mc.py build/quadrature-mc $(QUADRATURE_SAMPLES) doc/quadrature_mc.rst

# Regenerate the datasheet's tables and plots from a whole sign-off run (make signoff, or CI's)
SIGNOFF_RUN ?= build/signoff
RUN_LABEL ?= the last make signoff in this working tree
datasheet: layout-plots
	$(PYTHON) tools/datasheet.py $(SIGNOFF_RUN) "$(RUN_LABEL)" doc/datasheet_rows.rst
	$(PYTHON) tools/plot_tuning.py $(SIGNOFF_RUN)/abalun/spec/vco/tt doc/tuning_tt.png \
		"Tuning curves at tt, every band (transistors)"
	$(PYTHON) tools/plot_lock.py $(SIGNOFF_RUN)/abalun/spec/loop/tt doc/lock_tt.png \
		"Lock at tt, 100 ps reference step (whole IP, transistors)"
	$(PYTHON) tools/plot_phase_noise.py $(SIGNOFF_RUN)/abalun/spec/model/ss_hot doc/phase_noise_ss_hot.png \
		"Phase noise at 800 MHz by source, ss_hot (model, schematic fit)"

# Refresh the copy of the locked files
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

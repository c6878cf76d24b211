# ABALUN build, tests and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := $(wildcard analog/*.sp)

.PHONY: all rtl netlists test pytest signoff loop lock crossings tables phase-noise temperature clean

all: rtl netlists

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
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) 2>&1 | tee build/signoff-$$name.log; \
		tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# Run the whole transistor loop at tt by itself, outside CI
loop:
	signoff sim signoff/abalun.toml loop --corner tt --out build/loop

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

# Calibrate at one end of the temperature range and check the lock voltage at the other
temperature:
	@mkdir -p build
	sed -e '/^\[\[bench\]\]/,$$d' signoff/abalun.toml > build/temperature.toml
	printf '[[bench]]\nname = "temperature"\ncommand = "python3 benches/temperature.py"\ncell = ["coil", "vco", "cml_div2", "bias"]\nminutes = 20\n' >> build/temperature.toml
	@for corner in tt ss_hot ff_cold; do \
		signoff sim build/temperature.toml temperature --corner $$corner --out build/temperature-$$corner || exit 1; \
		grep -q '^cases_outside_window = 0$$' build/temperature-$$corner/spec/temperature/$$corner/command.log || exit 1; \
	done

# Refresh the copy of the locked files
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# ABALUN build, tests and sign-off

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := $(wildcard analog/*.sp)

.PHONY: all rtl netlists test pytest signoff loop lock clean

all: rtl netlists

# Compile the modulator for the co-simulated benches
rtl: build/rtl/mash111.vvp

build/rtl/mash111.vvp: rtl/mash111.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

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

# Refresh the copy of the locked files
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

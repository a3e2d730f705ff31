# megaron-pipe: make sim runs the whole ADC on the sine at typical; make test is what CI runs.
PYTHON ?= python3
CONFIGS := signoff/megaron.toml $(filter-out signoff/megaron.toml %.limits.toml,$(wildcard signoff/*.toml))
# signoff's parallel jobs: one a core. The whole-ADC benches run their ngspice runs within a
# count of slots bounded by cores and memory (benches/adc_bench.py, notes/sim-memory.md).
JOBS ?= $(shell python3 -c "import os; print(len(os.sched_getaffinity(0)))")

.PHONY: all rtl sim test pytest signoff sizes switches cases crossings layout clean

all: rtl

rtl: build/rtl/adc_logic.vvp

build/rtl/adc_logic.vvp: rtl/adc_logic.sv rtl/adc_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# The whole ADC, transistors and logic, converting the 64-sample sine at tt, with a progress line.
sim: rtl layout
	$(PYTHON) tools/progress.py build/signoff/megaron.sim.sine -- signoff sim signoff/megaron.toml sine --corner tt

test: pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

# The first configuration (megaron, the longest) runs in front; the others run beside it with their
# output held in build/logs and printed once they end.
signoff: rtl layout
	@echo "pending rows (signoff/pending):"; sed 's/^/  /' signoff/pending
	@mkdir -p build/logs; rm -f build/logs/*
	@for config in $(wordlist 2,99,$(CONFIGS)); do name=$$(basename $$config .toml); \
	  (signoff run $$config -j $(JOBS) > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc) & done; \
	status=0; signoff run $(firstword $(CONFIGS)) -j $(JOBS) || status=1; wait; \
	for config in $(wordlist 2,99,$(CONFIGS)); do name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; [ "$$(cat build/logs/$$name.rc)" = 0 ] || status=1; done; exit $$status

# gm/ID tables from ngspice sweeps, then every device's W/L with its reason.
sizes:
	$(PYTHON) sizing/size.py

# Design review DR-1: Ron against level at tt ss ff sf fs x 1.62/1.98 V x -20/85 C (not CI).
switches:
	$(PYTHON) tools/switch_sweep.py

cases:
	$(PYTHON) tests/cases/make_cases.py

# Block benches at the crossed corners, three ngspice runs at once; writes doc/crossings.md (not CI).
crossings:
	$(PYTHON) tools/crossings.py

# Stage 1 layout: Magic's device cells into build/devices, then build/gds/stage1.gds.
layout:
	$(PYTHON) layout/stage1.py

clean:
	rm -rf build

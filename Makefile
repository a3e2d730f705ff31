# megaron-pipe: make sim runs the whole ADC on the sine at typical; make test is what CI runs.
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signoff's parallel jobs: one a core. The whole-ADC benches run their ngspice runs within a
# count of slots bounded by cores and memory (benches/adc_bench.py, notes/sim-memory.md).
JOBS ?= $(shell python3 -c "import os; print(len(os.sched_getaffinity(0)))")

.PHONY: all rtl sim test pytest signoff sizes switches cases clean

all: rtl

rtl: build/rtl/adc_logic.vvp

build/rtl/adc_logic.vvp: rtl/adc_logic.sv rtl/adc_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# The whole ADC, transistors and logic, converting the 64-sample sine at tt, with a progress line.
sim: rtl
	$(PYTHON) tools/progress.py build/signoff/megaron.sim.sine -- signoff sim signoff/megaron.toml sine --corner tt

test: pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@echo "pending rows (signoff/pending):"; sed 's/^/  /' signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# gm/ID tables from ngspice sweeps, then every device's W/L with its reason.
sizes:
	$(PYTHON) sizing/size.py

# Design review DR-1: Ron against level at tt ss ff sf fs x 1.62/1.98 V x -20/85 C (not CI).
switches:
	$(PYTHON) tools/switch_sweep.py

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# megaron-pipe: make sim runs the whole ADC on the sine at typical; make test is what CI runs.
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/megaron.toml $(filter-out signoff/megaron.toml %.limits.toml,$(wildcard signoff/*.toml))

# Every ngspice run, signoff's own and the whole-ADC benches', goes through tools/bin/ngspice,
# which queues it in one pool for the machine: one run a core, the longest first (tools/pool.py).
# signoff's own count of jobs only bounds the runs that wait in that queue.
export PATH := $(CURDIR)/tools/bin:$(CURDIR)/$(VENV)/bin:$(PATH)
export MEGARON_LEDGER := $(CURDIR)/build/ngspice-runs.tsv
JOBS ?= 64

.PHONY: all venv rtl sim test pytest signoff sizes switches cases crossings layout edges clean

all: rtl

# Python with numpy, gdstk and pytest, in a virtual environment of its own
venv: $(VENV)/installed

$(VENV)/installed:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest gdstk
	touch $@

rtl: build/rtl/adc_logic.vvp

build/rtl/adc_logic.vvp: rtl/adc_logic.sv rtl/adc_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# The whole ADC, transistors and logic, converting the 64-sample sine at tt, with a progress line.
sim: venv rtl layout
	$(PYTHON) tools/progress.py build/signoff/megaron.sim.sine -- signoff sim signoff/megaron.toml sine --corner tt

test: pytest signoff

pytest: venv rtl
	$(PYTHON) -m pytest -q tests

# The first configuration (megaron, the longest) runs in front; the others run beside it with their
# output held in build/logs and printed once they end. Then the ngspice runs' core-minutes.
signoff: venv rtl layout
	@echo "pending rows (signoff/pending):"; sed 's/^/  /' signoff/pending
	@mkdir -p build/logs; rm -f build/logs/* $(MEGARON_LEDGER)
	@for config in $(wordlist 2,99,$(CONFIGS)); do name=$$(basename $$config .toml); \
	  (signoff run $$config -j $(JOBS) > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc) & done; \
	status=0; signoff run $(firstword $(CONFIGS)) -j $(JOBS) || status=1; wait; \
	for config in $(wordlist 2,99,$(CONFIGS)); do name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; [ "$$(cat build/logs/$$name.rc)" = 0 ] || status=1; done; \
	$(PYTHON) tools/pool.py report $(MEGARON_LEDGER) || status=1; exit $$status

# gm/ID tables from ngspice sweeps, then every device's W/L with its reason.
sizes:
	$(PYTHON) sizing/size.py

# Design review DR-1: Ron against level at tt ss ff sf fs x 1.62/1.98 V x -20/85 C (not CI).
switches:
	$(PYTHON) tools/switch_sweep.py

cases:
	$(PYTHON) tests/cases/make_cases.py

# The normal-mode staircases about the stage-1 transitions at three corners; writes doc/edges.md (not CI).
edges: venv rtl layout
	$(PYTHON) tools/edges.py

# Block benches at the crossed corners, three ngspice runs at once; writes doc/crossings.md (not CI).
crossings:
	$(PYTHON) tools/crossings.py

# Stage 1 layout: Magic's device cells into build/devices, then build/gds/stage1.gds.
layout: venv
	$(PYTHON) layout/stage1.py

clean:
	rm -rf build

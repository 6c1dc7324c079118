# Bhitti-Line: designer's verbs
CONFIG  := signoff/bhitti_line.toml
CORNER  ?= tt_027C_1v80
SIM     := signoff sim $(CONFIG)

# Debian refuses pip into the system python3, so the packages go into a venv under build/.
# Its bin comes first on PATH for every verb, so the benches' python3 under signoff is this one.
VENV    := build/venv
BASE_PY ?= $(firstword $(wildcard /usr/bin/python3) python3)
PY      := $(VENV)/bin/python3
PACKAGES := pytest "numpy>=2" matplotlib
export PATH := $(abspath $(VENV))/bin:$(PATH)

JOBS    ?= $(shell sh .ci/jobs)

.PHONY: setup rtl test test-python test-rtl test-model line line-sweep supply loop loop-settle quarter quarter-shares agreement lock-typical signoff crossings segment-budget run-cost clean

# python packages of the measurement scripts and plots
setup: rtl $(VENV)/installed

$(VENV)/installed:
	$(BASE_PY) -m venv $(VENV)
	$(PY) -m pip install -q --no-cache-dir --disable-pip-version-check $(PACKAGES)
	$(PY) -c "import numpy, matplotlib, pytest"
	touch $@

# controller compile check (the loop and logic benches compile their own copies)
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/bhitti_ctrl.vvp rtl/*.sv

test: setup test-python test-rtl

test-python: setup
	$(PY) -m pytest -q tests

test-rtl:
	sh tests/rtl/run.sh

test-model: setup
	sh model/run_logic.sh

# one bench at one corner while designing
line supply loop: setup
	$(SIM) $@ --corner $(CORNER)

# the quarter_mismatch row's 20 samples at both frequencies, as in CI
quarter: setup
	$(SIM) quarter --corner tt_027C_1v80 --samples 20 -j $(JOBS) --out build/quarter

# the same 20 samples at 667 MHz with mismatch on one group of devices at a time, outside CI
QUARTER_GROUPS := tap_buffers first_segment other_segments gate detector rest tap_input_nfets

quarter-shares: setup
	signoff sim benches/quarter.toml $(addprefix quarter_,$(QUARTER_GROUPS)) --corner tt_027C_1v80 \
	  --samples 20 --at fref_mhz=667 -j $(JOBS) --out build/quarter-shares

# model against transistors after a preset release at CORNER, 800 MHz, as in CI
agreement: setup
	$(SIM) agreement --corner $(CORNER) --at fref_mhz=800 --out build/agreement-$(CORNER)

# every fine code under the 800 MHz clock in four decks of 32 codes at one corner, outside CI
SWEEP_CONFIG := benches/line_sweep.toml
SWEEP_DECKS  := 0 1 2 3
SWEEP_OUT    ?= build/line_sweep

line-sweep: setup
	status=0; printf '%s\n' $(SWEEP_DECKS) | xargs -P $(JOBS) -I DECK \
	  signoff sim $(SWEEP_CONFIG) line_sweep_DECK --corner $(CORNER) --out $(SWEEP_OUT)/line_sweep_DECK-$(CORNER) || status=1; \
	$(PY) benches/line_sweep_collect.py $(foreach deck,$(SWEEP_DECKS),$(SWEEP_OUT)/line_sweep_$(deck)-$(CORNER)) || status=1; \
	exit $$status

# the main job: the typical-corner lock at 667 and 800 MHz in the two-run form, then its table.
# signoff sim fails while a row is open, so the table and the open rows decide the exit.
LOCK_OUT := build/signoff/bhitti_line.sim.loop

lock-typical: setup
	-$(SIM) -j 2 loop --corner tt_027C_1v80 --out $(LOCK_OUT)
	$(PY) benches/loop_table.py $(LOCK_OUT)

# the whole loop settle on transistors at one point, outside CI (35 to 60 CPU minutes)
FREF ?= 800
loop-settle: setup
	LOOP_FULL_SETTLE=1 $(SIM) loop --corner $(CORNER) --at fref_mhz=$(FREF) --out build/loop-settle/$(CORNER)-$(FREF)

signoff: setup
	status=0; signoff run -j $(JOBS) $(CONFIG) || status=1; \
	$(PY) benches/run_cost.py build/signoff/bhitti_line || status=1; exit $$status

# block and line benches at the crossing corners, one run at a time, outside CI
# The line benches take their schedules by process, so they run at any crossing.
CROSS_CONFIG  := benches/crossings.toml
CROSSINGS     ?= ss_n40C_1v71 ff_125C_1v71 tt_n40C_1v80 tt_125C_1v80 ss_125C_1v71_rclow ff_n40C_1v89_rchigh
CROSS_BENCHES ?= rx pd div8 step_flop tap_buffer line fine_bank segment_lock
CROSS_OUT     ?= build/crossings

crossings: setup
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --out $(CROSS_OUT)/$$bench-$$corner || status=1; \
	done; done; exit $$status

# one segment's least delay stage by stage, then without the units of its banks and without
# the tap-node wire, outside CI
BUDGET_CONFIG  := benches/segment_budget.toml
BUDGET_CORNER  ?= ss_125C_1v71
BUDGET_BENCHES ?= segment_budget segment_budget_nobank segment_budget_nowire
BUDGET_OUT     ?= build/segment_budget

segment-budget: setup
	status=0; for bench in $(BUDGET_BENCHES); do \
	  signoff sim $(BUDGET_CONFIG) $$bench --corner $(BUDGET_CORNER) --out $(BUDGET_OUT)/$$bench-$(BUDGET_CORNER) || status=1; \
	done; exit $$status

run-cost:
	$(PY) benches/run_cost.py build/signoff/bhitti_line

clean:
	rm -rf build

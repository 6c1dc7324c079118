# Bhitti-Line: designer's verbs
CONFIG  := signoff/bhitti_line.toml
CORNER  ?= tt_027C_1v80
PY      := python3
SIM     := signoff sim $(CONFIG)

.PHONY: setup rtl test test-python test-rtl test-model line supply loop lock-typical signoff clean

# python packages of the measurement scripts and plots
setup: rtl
	$(PY) -m pip install -q --disable-pip-version-check --root-user-action=ignore pytest numpy matplotlib

# controller compile check (the loop and logic benches compile their own copies)
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/bhitti_ctrl.vvp rtl/*.sv

test: setup test-python test-rtl test-model

test-python:
	$(PY) -m pytest -q tests

test-rtl:
	sh tests/rtl/run.sh

test-model:
	sh model/run_logic.sh

# one bench at one corner while designing
line supply loop:
	$(SIM) $@ --corner $(CORNER)

# the main job: the typical-corner lock at 667 and 800 MHz, then its table
lock-typical: setup
	$(SIM) loop --corner tt_027C_1v80
	cat build/signoff/bhitti_line.sim.loop/spec/table.md

signoff: setup
	signoff run -j 6 $(CONFIG)

clean:
	rm -rf build

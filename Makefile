# hasten-lock build and test
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all cosim test pytest signoff loop loop-steps loop-behavioural plots clean

all: cosim

# co-simulated logic for ngspice's d_cosim, and the behavioural oscillator
cosim: $(BUILD)/cosim/hasten_ctrl_cosim.so

$(BUILD)/cosim/hasten_ctrl_cosim.so: $(RTL) model/dco_behavioural.va model/loopdeck.py
	$(PYTHON) model/loopdeck.py build $(BUILD)/cosim

pytest:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/hasten.toml

test: all
	$(PYTHON) -m pytest -q
	signoff run signoff/hasten.toml

# closed loop on transistors at the typical corner
loop: all
	signoff sim signoff/hasten.toml loop --corner tt

# The same transistor run at tt with 200 steps a DCO cycle from lock on. It takes the header and
# cells of the last `make loop`, so it is the same run as that one until lock.
LOOP_TT := $(abspath $(BUILD)/signoff/hasten.sim.loop/spec/loop/tt)
loop-steps: all
	test -f $(LOOP_TT)/header.spice -a -f $(LOOP_TT)/cells.spice || { echo "run make loop first"; exit 1; }
	mkdir -p $(BUILD)/loop-steps
	set -o pipefail; SIGNOFF_HEADER=$(LOOP_TT)/header.spice SIGNOFF_NETLIST=$(LOOP_TT)/cells.spice \
	SIGNOFF_DIR=$(abspath $(BUILD)/loop-steps) SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt \
	$(PYTHON) model/loop.py --window-steps 200 | tee $(BUILD)/loop-steps/figures.txt

loop-behavioural: all
	$(PYTHON) benches/loop_behavioural.py

plots:
	$(PYTHON) model/plot_tuning.py $(BUILD)/signoff/hasten.sim.dco/spec/dco/tt doc/dco_tuning_tt.png
	$(PYTHON) model/plot_lock.py $(BUILD)/signoff/hasten.sim.loop/spec/loop/tt doc/lock_tt.png

clean:
	rm -rf $(BUILD)

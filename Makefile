# hasten-lock build and test
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all cosim test pytest signoff loop loop-behavioural plots clean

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

loop-behavioural: all
	$(PYTHON) benches/loop_behavioural.py

plots:
	$(PYTHON) model/plot_tuning.py $(BUILD)/signoff/hasten.sim.dco/spec/dco/tt doc/dco_tuning_tt.png
	$(PYTHON) model/plot_lock.py $(BUILD)/signoff/hasten.sim.loop/spec/loop/tt doc/lock_tt.png

clean:
	rm -rf $(BUILD)

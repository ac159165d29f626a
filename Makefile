# hasten-lock build and test
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all cosim va test pytest signoff loop loop-behavioural plots clean

all: cosim va

# co-simulated logic for ngspice's d_cosim
cosim: $(BUILD)/cosim/hasten_ctrl_cosim.so

$(BUILD)/cosim/hasten_ctrl_cosim.so: $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp $(RTL) $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice vlnggen -Wno-fatal --top-module hasten_ctrl_cosim $(notdir $(RTL)) > vlnggen.log 2>&1
	test -f $@

# behavioural oscillator for the loop model
va: $(BUILD)/va/dco_behavioural.osdi

$(BUILD)/va/dco_behavioural.osdi: model/dco_behavioural.va
	mkdir -p $(BUILD)/va
	openvaf -o $@ $<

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

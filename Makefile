# hasten-lock build and test
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all cosim test pytest signoff loop loop-steps loop-behavioural crossings-settle crossings-settle-ss-cold crossings-settle-ff-hot crossings-settle-ff-cold plots clean

all: cosim

# co-simulated logic for ngspice's d_cosim, and the behavioural oscillator
cosim: $(BUILD)/cosim/hasten_ctrl_cosim.so

$(BUILD)/cosim/hasten_ctrl_cosim.so: $(RTL) model/dco_behavioural.va benches/loopdeck.py
	$(PYTHON) benches/loopdeck.py build $(BUILD)/cosim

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

# The transistor loop at tt twice: the bench as signoff runs it (50 steps a DCO cycle), then the
# same run with 200 steps a DCO cycle from the first sample of ACQUIRE on, the same run until then. signoff sim
# exits non-zero while a row it prints is unmeasured, so its figures line is checked instead.
LOOP_STEPS := $(abspath $(BUILD)/loop-steps)
loop-steps: all
	rm -rf $(LOOP_STEPS) && mkdir -p $(LOOP_STEPS)/fine
	signoff sim signoff/hasten.toml loop --corner tt --out $(LOOP_STEPS)/sim | tee $(LOOP_STEPS)/fifty.txt
	grep -q '^loop tt: locked=' $(LOOP_STEPS)/fifty.txt
	set -o pipefail; SIGNOFF_HEADER=$(LOOP_STEPS)/sim/spec/loop/tt/header.spice \
	SIGNOFF_NETLIST=$(LOOP_STEPS)/sim/spec/loop/tt/cells.spice SIGNOFF_DIR=$(LOOP_STEPS)/fine \
	SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --window-steps 200 | tee $(LOOP_STEPS)/two_hundred.txt

loop-behavioural: all
	$(PYTHON) model/loop_behavioural.py

# settle bench at the corner crossings, outside CI, one run each with the codes nearest 800 MHz there
CROSSINGS := $(BUILD)/crossings

crossings-settle: crossings-settle-ss-cold crossings-settle-ff-hot crossings-settle-ff-cold

crossings-settle-ss-cold:
	signoff sim signoff/hasten.toml settle --corner ss --at temp=-40 --at vdd=1.71 --at band=1 --at fine=175 --out $(CROSSINGS)/settle_ss_cold

crossings-settle-ff-hot:
	signoff sim signoff/hasten.toml settle --corner ff --at temp=125 --at vdd=1.71 --at band=8 --at fine=133 --out $(CROSSINGS)/settle_ff_hot

crossings-settle-ff-cold:
	signoff sim signoff/hasten.toml settle --corner ff --at temp=-40 --at vdd=1.89 --at band=15 --at fine=153 --out $(CROSSINGS)/settle_ff_cold

plots:
	$(PYTHON) doc/plots/plot_tuning.py $(BUILD)/signoff/hasten.sim.dco/spec/dco/tt doc/dco_tuning_tt.png
	$(PYTHON) doc/plots/plot_lock.py $(BUILD)/signoff/hasten.sim.loop/spec/loop/tt doc/lock_tt.png

clean:
	rm -rf $(BUILD)

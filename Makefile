# hasten-lock build and test
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
# pytest's workers (pytest-xdist); its longest tests are transistor benches of a few seconds to a minute
PYTEST_JOBS ?= auto
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all deps cosim test pytest signoff layout layout-png flow loop loop-whole loop-steps loop-behavioural crossings-settle crossings-settle-ss-cold crossings-settle-ff-hot crossings-settle-ff-cold crossings crossings-dco-ss-cold crossings-dco-ff-hot crossings-dco-ff-rc-high crossings-dco-ss-rc-low crossings-dac-ss-cold crossings-dac-ff-hot crossings-dac-ff-rc-high crossings-dac-ss-rc-low crossings-bias-ss-cold crossings-bias-ff-hot crossings-bias-ff-rc-high crossings-bias-ss-rc-low crossings-bbpd-ss-cold crossings-bbpd-ff-hot crossings-bbpd-ff-rc-high crossings-bbpd-ss-rc-low crossings-div-ss-cold crossings-div-ff-hot crossings-div-ff-rc-high crossings-div-ss-rc-low crossings-prescaler-ss-cold crossings-prescaler-ff-hot crossings-prescaler-ff-rc-high crossings-prescaler-ss-rc-low crossings-outbuf-ss-cold crossings-outbuf-ff-hot crossings-outbuf-ff-rc-high crossings-outbuf-ss-rc-low plots clean

all: cosim

# Python packages that the benches, the model and the tests import
deps: $(BUILD)/requirements.stamp

$(BUILD)/requirements.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# co-simulated logic for ngspice's d_cosim, and the behavioural oscillator
cosim: $(BUILD)/cosim/hasten_ctrl_cosim.so

$(BUILD)/cosim/hasten_ctrl_cosim.so: $(RTL) model/dco_behavioural.va benches/loopdeck.py | $(BUILD)/requirements.stamp
	$(PYTHON) benches/loopdeck.py build $(BUILD)/cosim

pytest: deps
	$(PYTHON) -m pytest -q -n $(PYTEST_JOBS)

signoff: all deps layout
	signoff run signoff/dco_core.toml
	signoff run signoff/hasten.toml

test: all deps layout
	$(PYTHON) -m pytest -q -n $(PYTEST_JOBS)
	signoff run signoff/dco_core.toml
	signoff run signoff/hasten.toml

# DCO core layout from its Magic script
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout: $(BUILD)/layout/dco_core.gds

$(BUILD)/layout/dco_core.gds: layout/dco_core.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dco_core.tcl < /dev/null > $(@D)/magic.log 2>&1
	@if grep -q 'Error' $(@D)/magic.log || ! test -s $@; then tail -n 20 $(@D)/magic.log; rm -f $@; exit 1; fi

# the committed picture of the layout, drawn from the built GDS
layout-png: layout
	$(KLAYOUT_PYTHON) doc/plots/layout_png.py $(BUILD)/layout/dco_core.gds doc/dco_core_layout.png

# the logic through the kit's stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/run.py

# The loop bench at the typical corner, in the two runs that CI makes. signoff prints the bench's output only when it
# ends, so the bench's progress file is followed meanwhile. signoff sim exits non-zero on any missed
# row, so the last line names the rows missed instead, and the target fails only for a miss that
# signoff/pending does not list or a row that was not measured.
LOOP_RUN := $(BUILD)/signoff/hasten.sim.loop
LOOP_PROGRESS := $(LOOP_RUN)/spec/loop/tt/progress.txt
loop: all deps layout
	rm -f $(LOOP_PROGRESS)
	@tail -F -s 5 $(LOOP_PROGRESS) 2>/dev/null & follower=$$!; \
	signoff sim signoff/hasten.toml loop --corner tt --out $(LOOP_RUN) | tee $(BUILD)/loop_tt.txt; \
	sleep 1; kill $$follower
	@$(PYTHON) benches/rows_missed.py $(BUILD)/loop_tt.txt

# The whole loop on transistors at tt, from the preset codes and the 300 ps step to the end of the
# TIE window, for which the bench's two runs stand in. It takes the header and netlist of the bench's
# own run at tt, so make loop runs first.
LOOP_WHOLE := $(abspath $(BUILD)/loop-whole)
LOOP_CELLS := $(abspath $(LOOP_RUN))/spec/loop/tt
loop-whole: loop
	rm -rf $(LOOP_WHOLE) && mkdir -p $(LOOP_WHOLE)
	set -o pipefail; SIGNOFF_HEADER=$(LOOP_CELLS)/header.spice SIGNOFF_NETLIST=$(LOOP_CELLS)/cells.spice \
	SIGNOFF_DIR=$(LOOP_WHOLE) SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --whole \
	| tee $(BUILD)/loop_whole_tt.txt

# The whole transistor loop at tt twice: 50 steps a DCO cycle as in make loop-whole, then 200 steps a
# DCO cycle from the first sample of ACQUIRE on, the same run until then.
LOOP_STEPS := $(abspath $(BUILD)/loop-steps)
loop-steps: loop
	rm -rf $(LOOP_STEPS) && mkdir -p $(LOOP_STEPS)/fifty $(LOOP_STEPS)/fine
	set -o pipefail; SIGNOFF_HEADER=$(LOOP_CELLS)/header.spice SIGNOFF_NETLIST=$(LOOP_CELLS)/cells.spice \
	SIGNOFF_DIR=$(LOOP_STEPS)/fifty SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --whole \
	| tee $(LOOP_STEPS)/fifty.txt
	set -o pipefail; SIGNOFF_HEADER=$(LOOP_CELLS)/header.spice SIGNOFF_NETLIST=$(LOOP_CELLS)/cells.spice \
	SIGNOFF_DIR=$(LOOP_STEPS)/fine SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt $(PYTHON) benches/loop.py --whole \
	--window-steps 200 | tee $(LOOP_STEPS)/two_hundred.txt

loop-behavioural: all deps
	$(PYTHON) model/loop_behavioural.py

# settle bench at the corner crossings, outside CI, one run each with the codes nearest 800 MHz there
CROSSINGS := $(BUILD)/crossings

crossings-settle: crossings-settle-ss-cold crossings-settle-ff-hot crossings-settle-ff-cold

crossings-settle-ss-cold: layout
	signoff sim signoff/hasten.toml settle --corner ss --at temp=-40 --at vdd=1.71 --at band=1 --at fine=175 --out $(CROSSINGS)/settle_ss_cold

crossings-settle-ff-hot: layout
	signoff sim signoff/hasten.toml settle --corner ff --at temp=125 --at vdd=1.71 --at band=8 --at fine=133 --out $(CROSSINGS)/settle_ff_hot

crossings-settle-ff-cold: layout
	signoff sim signoff/hasten.toml settle --corner ff --at temp=-40 --at vdd=1.89 --at band=15 --at fine=153 --out $(CROSSINGS)/settle_ff_cold

# Block benches at the four corner crossings, outside CI. The two with the kit's res and cap against
# the process rerun the deck that signoff assembled for the same bench (or the command bench on the
# netlist it was given), with the header rewritten.
crossings: crossings-settle crossings-dco-ss-cold crossings-dco-ff-hot crossings-dco-ff-rc-high crossings-dco-ss-rc-low crossings-dac-ss-cold crossings-dac-ff-hot crossings-dac-ff-rc-high crossings-dac-ss-rc-low crossings-bias-ss-cold crossings-bias-ff-hot crossings-bias-ff-rc-high crossings-bias-ss-rc-low crossings-bbpd-ss-cold crossings-bbpd-ff-hot crossings-bbpd-ff-rc-high crossings-bbpd-ss-rc-low crossings-div-ss-cold crossings-div-ff-hot crossings-div-ff-rc-high crossings-div-ss-rc-low crossings-prescaler-ss-cold crossings-prescaler-ff-hot crossings-prescaler-ff-rc-high crossings-prescaler-ss-rc-low crossings-outbuf-ss-cold crossings-outbuf-ff-hot crossings-outbuf-ff-rc-high crossings-outbuf-ss-rc-low

crossings-dco-ss-cold: layout
	signoff sim signoff/hasten.toml dco --corner ss --at temp=-40 --at vdd=1.71 --out $(CROSSINGS)/dco_ss_cold

crossings-dco-ff-hot: layout
	signoff sim signoff/hasten.toml dco --corner ff --at temp=125 --at vdd=1.71 --out $(CROSSINGS)/dco_ff_hot

crossings-dco-ff-rc-high: crossings-dco-ff-hot
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/dco_ff_hot/spec/dco/ff_temp_125.0_vdd_1.71 $(CROSSINGS)/dco_ff_rc_high --process ff --rescap high --temp -40 --vdd 1.89 --command benches/dco_bench.py

crossings-dco-ss-rc-low: crossings-dco-ss-cold
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/dco_ss_cold/spec/dco/ss_temp_-40.0_vdd_1.71 $(CROSSINGS)/dco_ss_rc_low --process ss --rescap low --temp 125 --vdd 1.71 --command benches/dco_bench.py

crossings-dac-ss-cold: layout
	signoff sim signoff/hasten.toml dac --corner ss --at temp=-40 --at vdd=1.71 --samples 0 --out $(CROSSINGS)/dac_ss_cold

crossings-dac-ff-hot: layout
	signoff sim signoff/hasten.toml dac --corner ff --at temp=125 --at vdd=1.71 --samples 0 --out $(CROSSINGS)/dac_ff_hot

crossings-dac-ff-rc-high: crossings-dac-ff-hot
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/dac_ff_hot/spec/dac/ff_temp_125.0_vdd_1.71 $(CROSSINGS)/dac_ff_rc_high --process ff --rescap high --temp -40 --vdd 1.89

crossings-dac-ss-rc-low: crossings-dac-ss-cold
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/dac_ss_cold/spec/dac/ss_temp_-40.0_vdd_1.71 $(CROSSINGS)/dac_ss_rc_low --process ss --rescap low --temp 125 --vdd 1.71

crossings-bias-ss-cold:
	signoff sim signoff/hasten.toml bias --corner ss --at temp=-40 --at vdd=1.71 --out $(CROSSINGS)/bias_ss_cold

crossings-bias-ff-hot:
	signoff sim signoff/hasten.toml bias --corner ff --at temp=125 --at vdd=1.71 --out $(CROSSINGS)/bias_ff_hot

crossings-bias-ff-rc-high: crossings-bias-ff-hot
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/bias_ff_hot/spec/bias/ff_temp_125.0_vdd_1.71 $(CROSSINGS)/bias_ff_rc_high --process ff --rescap high --temp -40 --vdd 1.89

crossings-bias-ss-rc-low: crossings-bias-ss-cold
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/bias_ss_cold/spec/bias/ss_temp_-40.0_vdd_1.71 $(CROSSINGS)/bias_ss_rc_low --process ss --rescap low --temp 125 --vdd 1.71

crossings-bbpd-ss-cold:
	signoff sim signoff/hasten.toml bbpd --corner ss --at temp=-40 --at vdd=1.71 --out $(CROSSINGS)/bbpd_ss_cold

crossings-bbpd-ff-hot:
	signoff sim signoff/hasten.toml bbpd --corner ff --at temp=125 --at vdd=1.71 --out $(CROSSINGS)/bbpd_ff_hot

crossings-bbpd-ff-rc-high: crossings-bbpd-ff-hot
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/bbpd_ff_hot/spec/bbpd/ff_temp_125.0_vdd_1.71 $(CROSSINGS)/bbpd_ff_rc_high --process ff --rescap high --temp -40 --vdd 1.89

crossings-bbpd-ss-rc-low: crossings-bbpd-ss-cold
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/bbpd_ss_cold/spec/bbpd/ss_temp_-40.0_vdd_1.71 $(CROSSINGS)/bbpd_ss_rc_low --process ss --rescap low --temp 125 --vdd 1.71

crossings-div-ss-cold:
	signoff sim signoff/hasten.toml div --corner ss --at temp=-40 --at vdd=1.71 --out $(CROSSINGS)/div_ss_cold

crossings-div-ff-hot:
	signoff sim signoff/hasten.toml div --corner ff --at temp=125 --at vdd=1.71 --out $(CROSSINGS)/div_ff_hot

crossings-div-ff-rc-high: crossings-div-ff-hot
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/div_ff_hot/spec/div/ff_temp_125.0_vdd_1.71 $(CROSSINGS)/div_ff_rc_high --process ff --rescap high --temp -40 --vdd 1.89

crossings-div-ss-rc-low: crossings-div-ss-cold
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/div_ss_cold/spec/div/ss_temp_-40.0_vdd_1.71 $(CROSSINGS)/div_ss_rc_low --process ss --rescap low --temp 125 --vdd 1.71

crossings-prescaler-ss-cold:
	signoff sim signoff/hasten.toml prescaler --corner ss --at temp=-40 --at vdd=1.71 --out $(CROSSINGS)/prescaler_ss_cold

crossings-prescaler-ff-hot:
	signoff sim signoff/hasten.toml prescaler --corner ff --at temp=125 --at vdd=1.71 --out $(CROSSINGS)/prescaler_ff_hot

crossings-prescaler-ff-rc-high: crossings-prescaler-ff-hot
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/prescaler_ff_hot/spec/prescaler/ff_temp_125.0_vdd_1.71 $(CROSSINGS)/prescaler_ff_rc_high --process ff --rescap high --temp -40 --vdd 1.89

crossings-prescaler-ss-rc-low: crossings-prescaler-ss-cold
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/prescaler_ss_cold/spec/prescaler/ss_temp_-40.0_vdd_1.71 $(CROSSINGS)/prescaler_ss_rc_low --process ss --rescap low --temp 125 --vdd 1.71

crossings-outbuf-ss-cold:
	signoff sim signoff/hasten.toml outbuf --corner ss --at temp=-40 --at vdd=1.71 --out $(CROSSINGS)/outbuf_ss_cold

crossings-outbuf-ff-hot:
	signoff sim signoff/hasten.toml outbuf --corner ff --at temp=125 --at vdd=1.71 --out $(CROSSINGS)/outbuf_ff_hot

crossings-outbuf-ff-rc-high: crossings-outbuf-ff-hot
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/outbuf_ff_hot/spec/outbuf/ff_temp_125.0_vdd_1.71 $(CROSSINGS)/outbuf_ff_rc_high --process ff --rescap high --temp -40 --vdd 1.89

crossings-outbuf-ss-rc-low: crossings-outbuf-ss-cold
	$(PYTHON) benches/rescap_crossing.py $(CROSSINGS)/outbuf_ss_cold/spec/outbuf/ss_temp_-40.0_vdd_1.71 $(CROSSINGS)/outbuf_ss_rc_low --process ss --rescap low --temp 125 --vdd 1.71

plots: deps
	$(PYTHON) doc/plots/plot_tuning.py $(BUILD)/signoff/hasten.sim.dco/spec/dco/tt doc/dco_tuning_tt.png
	$(PYTHON) doc/plots/plot_lock.py $(BUILD)/signoff/hasten.sim.loop/spec/loop/tt doc/lock_tt.png
	$(PYTHON) doc/plots/plot_phase_noise.py $(BUILD)/signoff/hasten.sim.model/spec/model/ss/phase_noise/phase_noise.json \
	  doc/plots/phase_noise_ss.png "signoff sim signoff/hasten.toml model --corner ss"

clean:
	rm -rf $(BUILD)

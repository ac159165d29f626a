# hasten-lock

hasten-lock is a clock generator for the core clock of a many-core accelerator, built at transistor
level on SKY130 (1.8 V). It is a bang-bang digital PLL that multiplies a 50 MHz reference by
N = 12, 14 or 16 to 600, 700 or 800 MHz. A four-stage differential dual-loop ring oscillator is
tuned coarsely by a 5-bit switched MIM bank on every ring node and finely by the strength of its
latch loads, which an 8-bit current DAC sets. A TSPC sense flop compares the divided clock with the
reference, and SystemVerilog logic at 50 MHz closes the loop.

```
 ref 50 MHz --> bbpd ----- sign ----> hasten_ctrl (SystemVerilog) --- band[4:0] ----------> dco_core --> outbuf --> clk_out
                 ^                    loop filter, gears, lock,    --- fine[7:0] -> fine_dac -^ |          200 fF spine
                 |                    sequencer, registers                         (vtune)      |
                 +-- div678 <-- div2 <-------------------------------------------------------- +
                     /6,7,8     /2                     prescaler (/8) --> fmon <--------------- +
                                                       bias (constant gm) --> fine_dac
```

## Results

Every figure below is from the schematic with estimated wire loads, except the logic's, which come
from its RTL and its flow. `signoff run signoff/hasten.toml` made them inside `.ci/run`, in a clean
clone of commit 0819e9d on 2026-12-25 with an empty HOME. That run ended SIGNOFF OPEN with exit 0,
43 of 44 spec items met. The one left open is model_agreement, missed at ss: it stands in
signoff/pending after three recorded attempts (doc/notes/model-fine-lag.md,
doc/notes/detector-fit-counter-drive.md). The loop rows come from the whole loop on transistors with
the RTL co-simulated, the model rows from the loop model fitted at each corner to that corner's own
block simulations (doc/model.md). Random jitter and phase noise are estimates from .noise and the
impulse sensitivity function (doc/phase_noise.md). The clean-clone run of 49020ac, which adds the
DCO core's own sign-off, gave the same values line by line.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low (dco.f_low_mhz) | at most 600 MHz | 360.5 | 256.0 | 530.0 | schematic | met |
| range_high (dco.f_high_mhz) | at least 800 MHz | 1189 | 927.5 | 1582 | schematic | met |
| band_overlap (dco.overlap_pct) | at least 30 % | 46.0 | 31.8 | 58.3 | schematic | met |
| tail_rc (dac.tau_ns) | at most 1.6 ns | 1.07 | 1.28 | 0.94 | schematic | met |
| fine_dac_dnl (dac.dnl_lsb, worst of 8 samples at tt) | at most 0.5 LSB | 0.23 | | | schematic | met |
| prescaler (prescaler.miscounts) | 0 edges | 0 | 0 | 0 | schematic | met |
| lock_typical (loop.locked) | 1 | 1 | | | schematic, RTL co-simulated | met |
| lock_all_corners (loop.locked) | 1 | 1 | 1 | 1 | schematic, RTL co-simulated | met |
| limit_cycle_tie (loop.tie_pp_ps) | at most 50 ps | 19.6 | 31.6 | 25.5 | schematic, RTL co-simulated | met |
| tie_window (loop.tie_cycles, lock-high reference edges) | at least 60 | 60 | 60 | 60 | schematic, RTL co-simulated | met |
| power (loop.power_mw) | at most 14 mW | 8.33 | | | schematic, in lock | met |
| model_agreement (loop.settle_error_pct) | at most 20 % | 4.17 | 22.2 | 3.51 | model against schematic | missed at ss, pending after three attempts |
| cold_lock (model.cold_lock_us) | at most 20 us | 11.5 | 11.5 | 12.06 | model | met |
| cold_lock_stretch (model.cold_lock_us) | at most 12 us | 11.5 | 11.5 | 12.06 | model | stretch, missed at ff |
| cold_lock_short (coldstart.cold_lock_us) | at most 20 us | 11.5 | 11.5 | 12.06 | model | met |
| relock (model.relock_us) | at most 2 us | 1.53 | 1.51 | 1.75 | model | met |
| tracking_bandwidth (model.bandwidth_mhz, 20 ps peak) | at most 5 MHz | 2.68 | 3.20 | 2.52 | model | judged at 20 ps only |
| random_jitter (model.rj_ps, at ss) | at most 15 ps | | 3.25 | | model, estimate | met |
| phase_noise_stretch (model.pn_1mhz_dbc, at tt) | at most -88 dBc/Hz | -98.5 | | | model, estimate | stretch, met |
| monitor_error (model.monitor_error_pct) | at most 0.1 % | 0 | 0 | 0 | model | met |
| monitor_flag (model.flag_windows) | at most 2 | 1 | 1 | 1 | model | met |
| monitor_false_flags (model.false_flags) | 0 | 0 | 0 | 0 | model | met |
| logic_bench_failures (logic.failures) | 0 | 0 | | | RTL | met |
| logic_bench_cases (logic.cases) | at least 8 | 47 | | | RTL | met |
| calibration_failure_case (logic.cal_fail_cases) | at least 1 | 9 | | | RTL | met |
| preset_lock_cycles (logic bench, behavioural loop) | at most 200 | 121 | | | RTL | met |
| step_relock_cycles (logic bench, behavioural loop) | at most 1000 | 162 | | | RTL | met |
| step_band_searches (logic bench, behavioural loop) | 0 | 0 | | | RTL | met |
| lock_glitches (logic bench, behavioural loop) | 0 | 0 | | | RTL | met |
| reset_unknowns (reset.unknown_outputs) | 0 | 0 | | | RTL | met |
| flow_violations (flow.violations) | 0 | 0 | | | RTL through the flow | met |
| setup_slack (flow.setup_slack_ns, worst of slow and fast) | at least 0 ns | 0.442 | | | RTL through the flow | met |
| hold_slack (flow.hold_slack_ns, worst of slow and fast) | at least 0 ns | 0.094 | | | RTL through the flow | met |

The loop starts from the preset codes that its own band table gives (band 6 and fine 129 at tt,
band 1 and 172 at ss, band 15 and 144 at ff) with the divided clock about 300 ps late at the
detector's inputs, and locks 65.5, 59.5 and 99.5 reference cycles after the step. The 60-cycle TIE
window starts where lock rises, and tie_window counts the reference edges in it at which the
co-simulated logic's lock output was high. The bench then runs the loop model from the same codes
and step. The model takes the fine path's lag that the bench measures at the corner, and the
detector's decision point from the detector bench driven by div2 and div678 as in the analog top
(-16.7, -21.4 and -11.8 ps; the transistor runs' own readings, -21.6, -17.2 and +2.3 ps, are
printed only as a diagnostic). Settled to within the transistor run's TIE of its locked phase, the
model takes 25, 22 and 59 cycles against 24, 18 and 57 on transistors, with an rms difference of
21.6, 24.7 and 22.9 ps over the first 100 cycles. In this run the loop bench took 39.3, 35.7 and
49.4 CPU minutes at tt, ss and ff: the transistor run alone 30.5, 28.1 and 37.2, the band and fine
tables 3.9, 3.0 and 5.5, the block fits beside the transistor run 3.4, 3.0 and 4.7, and the model
passes 1.6, 1.6 and 1.9. It takes 50 steps a DCO cycle throughout; runs at 200 steps a cycle from
ACQUIRE on (`make loop-steps` and its ss and ff runs, outside CI, commit cc11d3f) gave 19.4, 30.6
and 21.4 ps of TIE against 20.3, 31.6 and 24.5 at 50 steps, and the ff gap stands in
signoff/pending (doc/notes/loop-bench-single-pass.md). The project's own rows on the detector,
divider, prescaler, output buffer, bias and settle benches were met at every corner in the same run
(doc/clock_path.md, doc/dac_bias.md). On the settle bench the DCO is within one fine LSB of its
final frequency 0.24, 0.30 and 0.20 us after bias enable at tt, ss and ff, well inside the 0.64 us
of BIAS_SETTLE. doc/dco_tuning_tt.png shows the DCO's bands at tt, doc/lock_tt.png the lock
transient at tt and doc/plots/phase_noise_ss.png the DCO's phase noise by source at ss
(doc/plots/).

The logic bench closes the RTL around a behavioural loop. After a step of the target frequency in
LOCK (1 to 24 LSB and 1.2 % of either sign at 5.0, 6.8 and 9.0 ps per LSB) the loop was back in
LOCK within 162 reference cycles, with no band search (doc/notes/logic-relock-frequency-step.md).
The logic's flow (`make flow`, doc/datasheet.md) routed 3483 cells in 31,401 um2 with no violation
and met setup by 0.442 ns at the slow corner and hold by 0.094 ns at the fast one.

The model bench (model/model.py) took 17.8, 16.1 and 24.0 CPU minutes at tt, ss and ff in that run,
over the 10 it aims at, the cold-start bench 9.2, 7.6 and 13.3, and the DCO bench 9.1, 8.4 and
10.4. The whole `.ci/run` of 0819e9d took 70 minutes wall on eight cores, and the script reported
338.2 CPU minutes: the spec stage 3601 s, the three faults 445 s, pytest 151 s (493 tests). The
clean-clone run of 49020ac, which adds the DCO core's layout and its own sign-off (under two minutes),
took 75 minutes wall and 337.3 CPU minutes, with scratch benches of the extracted core running
beside it on the same machine. The run
of 5887270 had taken 87 minutes and 416.6 CPU minutes on a busier host. Neither the 80 minutes
wall aimed at on eight cores nor the 200 CPU minutes that a two-core machine would need is met
(signoff/pending, ci_cpu_budget). Three planted faults are run by the sign-off: a prescaler stage
clocked from the wrong phase (prescaler bench), cap-bank bit 4's switch gate tied off
(cold_lock_short on the cold-start bench) and a band search that keeps a trial bit on a low count
(logic bench). The block benches were also run once at four corner crossings outside CI (`make
crossings`), and every block met its rows there (doc/crossings.md).

## DCO core layout

The DCO core with its bank is drawn in Magic by layout/dco_core.tcl (`make layout`) and signed off on
its own by `signoff run signoff/dco_core.toml`: DRC in the kit's KLayout deck and Magic's full rules,
LVS against circuits/dco_core.spice with dco_stage and cap_bank, and core_range_high on the
extracted netlist (doc/dco.md, doc/dco_core_layout.png). A planted fault that leaves the bank
switches' gates off their band lines is caught by LVS. Every bench of signoff/hasten.toml simulates
the extracted core too: dco_core is a leaf cell there with its layout, and signoff extracts it with
capacitance. The Python benches fold its parallel fingers and MIM units into one instance each with
m, the same circuit at about the schematic's cost (benches/fold.py). Each plate tie is one snake
resistor, so no tie has an inner node that a start voltage would miss, and bits 0 to 2 have larger
units that make up for their plates' drawn wiring, without which the least band overlap fell to
27.9 % at tt (doc/notes/extracted-band-weights.md).

## Sign-off

The project is judged by `signoff`, a tool the project needs and does not contain (it is installed on
the machine image at /usr/local/bin/signoff). `signoff run signoff/hasten.toml` runs every bench of
the configuration at the typical, slow and fast corners and holds each figure to the
specification's rows in signoff/hasten.limits.toml. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not
met yet, with its figure or reason, and every part of the specification not built yet. CI runs signoff/dco_core.toml first and then signoff/hasten.toml, and
fails unless each ends in SIGNOFF PASS or SIGNOFF OPEN.

## Use

Two commands do the set-up and the work on a fresh machine that has the EDA tools of the image
(ngspice 45 with its shared library libngspice, Verilator, Icarus Verilog, OpenVAF, Yosys, Magic, Netgen, KLayout and signoff):

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages of requirements.txt, builds the co-simulated logic and runs the closed loop on transistors at the typical corner, printing lock, TIE and power, then a last line naming every row not met and whether signoff/pending lists it; it fails only for a row that is not measured or a miss that is not listed |
| `make test` | what CI runs: the same set-up, the DCO core's layout, pytest, then `signoff run signoff/dco_core.toml` and `signoff run signoff/hasten.toml` whole |

Other targets: `make layout` draws the DCO core into build/layout, `make layout-png` redraws doc/dco_core_layout.png from it, `make flow` runs the logic through the kit's stock OpenROAD flow into build/flow and
prints violations, both slacks, cells, area and power, `make loop-behavioural` closes the same loop around behavioural analog blocks,
`make loop-steps` repeats the tt loop with 200 steps a DCO cycle from ACQUIRE on,
`make plots` redraws the PNGs in doc/ from the last runs, and `.ci/run` checks the machine's tools
and runs `make test`. Every Python target installs requirements.txt (numpy, pytest and matplotlib)
with pip first.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the analog top hasten_analog |
| layout/ | the Magic script that draws the DCO core |
| benches/ | one plain ngspice deck a block, their post scripts, the transistor loop bench, its deck generator and the measurement helpers |
| rtl/ | the control logic in SystemVerilog and its d_cosim wrapper |
| model/ | the loop model: the Verilog-A oscillator, the behavioural blocks and the model's scripts |
| flow/ | the logic's stock OpenROAD flow: its configuration, SDC, final checks and the script that runs it and reads its reports |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, logic testbenches, test cases and planted faults |
| doc/ | the datasheet sections, design notes, the design review table, plots and their scripts (doc/plots/) |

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

Every analog figure below comes from benches in which the DCO core is its extracted layout (Magic,
capacitance only) and the other analog blocks are their schematics, with the wire loads of the
analog top between them; the logic's figures come from its RTL and its flow. `signoff run
signoff/hasten.toml` made them inside `.ci/run`, in a clean clone of commit 5197e74 on 2026-12-27
with an empty HOME on eight cores. That run gave SIGNOFF PASS for signoff/dco_core.toml and SIGNOFF
OPEN with exit 0 for signoff/hasten.toml: 44 of 46 spec items met, model_agreement and
detector_mismatch_offset open in signoff/pending, and 3 of 3 faults caught. It took 63.1 minutes
wall and 385.1 CPU minutes by /usr/bin/time (spec stage 2822 s, faults 800 s, pytest 102 s with 577
passed). The clean-clone run of ef3aa40, which changes documents and signoff/pending's text alone,
gave the same verdicts and the same value in every line of values.csv in 66.3 minutes wall and
406.1 CPU minutes (spec stage 2898 s, faults 899 s, pytest 102 s). signoff's values.csv names
every row's netlist "schematic", while its notes on the same run list the extracted dco_core apart from the blocks "simulated from the SPICE netlist, with no
layout extracted"; the Source column below says which. The loop rows come from the transistor run
started in lock with the RTL co-simulated, and the settling from the loop model (the paragraph
after the table); model_agreement, which only the whole transistor run gives, comes from the whole
runs of c7beb48. The other model rows come from the loop model fitted at each corner to that
corner's own block simulations (doc/model.md). Random jitter and phase noise are estimates from
.noise and the impulse sensitivity function (doc/phase_noise.md).

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low (dco.f_low_mhz) | at most 600 MHz | 339.2 | 239.1 | 467.1 | extracted core | met |
| range_high (dco.f_high_mhz) | at least 800 MHz | 1195 | 927.5 | 1482 | extracted core | met |
| band_overlap (dco.overlap_pct, least overlap of adjacent bands reaching into 600 to 800 MHz, as a share of the smaller of the two bands' fine ranges) | at least 30 % | 43.62 | 33.41 | 55.09 | extracted core | met |
| tail_rc (dac.tau_ns) | at most 1.6 ns | 1.16 | 1.30 | 1.08 | DAC schematic into the extracted core | met |
| fine_dac_dnl (dac.dnl_lsb, worst of 8 samples at tt) | at most 0.5 LSB | 0.23 | | | schematic | met |
| prescaler (prescaler.miscounts) | 0 edges | 0 | 0 | 0 | schematic | met |
| detector_mismatch_window (bbpd_mismatch.window_ps, every one of 12 samples at tt) | at most 10 ps | 1.01 | | | schematic | met |
| detector_mismatch_offset (bbpd_mismatch.offset_ps, mean and 3 sigma of 12 samples at tt) | -10 to 10 ps | -21.0 and 16.97 | | | schematic | missed, pending |
| lock_typical (loop.locked) | 1 | 1 | | | extracted core, RTL co-simulated | met |
| lock_all_corners (loop.locked) | 1 | 1 | 1 | 1 | extracted core, RTL co-simulated | met |
| limit_cycle_tie (loop.tie_pp_ps, run started in lock) | at most 50 ps | 27.3 | 36.7 | 29.7 | extracted core, RTL co-simulated | met |
| tie_window (loop.tie_cycles, lock-high reference edges) | at least 60 | 60 | 60 | 60 | extracted core, RTL co-simulated | met |
| power (loop.power_mw) | at most 14 mW | 8.22 | | | extracted core, in lock | met |
| model_agreement (loop.settle_error_pct) | at most 20 % | 25.9 | 15.0 | 0 | model against transistors | missed at tt, pending after three attempts; not measured in CI since a1baf3e (two-run form) |
| cold_lock (model.cold_lock_us) | at most 20 us | 11.7 | 11.64 | 11.74 | model | met |
| cold_lock_stretch (model.cold_lock_us) | at most 12 us | 11.7 | 11.64 | 11.74 | model | stretch, met |
| cold_lock_short (coldstart.cold_lock_us) | at most 20 us | 11.7 | 11.64 | 11.74 | model | met |
| relock (model.relock_us) | at most 2 us | 1.55 | 1.49 | 1.61 | model | met |
| tracking_bandwidth (model.bandwidth_mhz, 20 ps peak) | at most 5 MHz | 3.72 | 3.67 | 3.21 | model | judged at 20 ps only |
| random_jitter (model.rj_ps, at ss) | at most 15 ps | | 3.38 | | model, estimate | met |
| phase_noise_stretch (model.pn_1mhz_dbc, at tt) | at most -88 dBc/Hz | -96.6 | | | model, estimate | stretch, met |
| monitor_error (model.monitor_error_pct) | at most 0.1 % | 0 | 0 | 0 | model | met |
| monitor_flag (model.flag_windows, 1.2 % present from the first window) | at most 2 | 1 | 1 | 1 | model | met with the onset at a window's start only |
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

Since commit a1baf3e the loop bench makes the specification's two runs in place of the whole
transistor run at every corner (doc/cosim.md, doc/notes/loop-two-runs.md): a transistor run started
in lock, whose logic walks the preset ladder on fast clocks of the deck before its analog top's first
cycles and whose loop closes on the detector at the detector bench's decision point for the 60-cycle
window, and a settling run from the preset codes and the 300 ps step on the loop model fitted at the
corner. In the clean-clone CI run of 5197e74 the transistor run (extracted core, the other blocks'
schematics, the RTL co-simulated) started at fine 151, 120 and 88 at tt, ss and ff, where the DCO
ran at 800.01, 800.09 and 799.93 MHz at the run's first pause (start_frequency_mhz), and held lock
through its window with 60 lock-high edges, 16 output edges in each of the first ten divided
periods, no count, sign or correction error, 30, 29 and 30 late signs against 30, 31 and 30 early
ones, a TIE of 27.3, 36.7 and 29.7 ps, and 8.22 mW at tt (6.31 and 10.92 mW at ss and ff). The
settling run (model) locked 65.5, 67.5 and 64.5 cycles after the step, and the bench printed
locked = 1 at every corner. The loop bench took 34.4, 32.2 and 43.7 minutes wall there (34.6, 32.5
and 42.5 CPU minutes, of which the run in lock 23.4, 21.9 and 26.3, the band and fine tables 4.7,
4.0 and 7.4 and the block fits 4.4, 4.3 and 6.8). model_agreement is not measured in CI since
a1baf3e, because the settling is not run on transistors there. The paragraph below and the
model_agreement row of the table are the whole runs of c7beb48, which `make loop-whole` repeats at
tt.

The loop starts from the preset codes that its own band table gives (band 5 and fine 151 at tt,
band 1 and 120 at ss, band 12 and 88 at ff) with the divided clock about 300 ps late at the
detector's inputs, and locks 62.5, 63.5 and 96.5 reference cycles after the step. The 60-cycle TIE
window starts where lock rises, and tie_window counts the reference edges in it at which the
co-simulated logic's lock output was high. The bench then runs the loop model from the same codes
and step. The model takes the fine path's lag that the bench measures at the corner, and the
detector's decision point from the detector bench driven by div2 and div678 as in the analog top
(-16.7, -21.4 and -11.8 ps). Settled to within the transistor run's TIE of its locked phase, the
model takes 20, 17 and 53 cycles against 27, 20 and 53 on transistors, with an rms difference of
25.2, 36.9 and 34.4 ps over the first 100 cycles. In this run the loop bench took 34.5, 32.4 and
45.6 CPU minutes at tt, ss and ff: the transistor run alone 27.0, 25.5 and 34.9, the band and fine
tables 2.8, 2.6 and 4.8, the block fits beside the transistor run 3.1, 2.8 and 4.2, and the model
passes 1.6, 1.5 and 1.6. The extracted core costs about what the schematic did because the Python
benches fold its parallel fingers and MIM units into one instance each (benches/fold.py; unfolded,
a scratch loop at ss ran about 3.5 times slower, doc/notes/extracted-core-in-benches.md). It takes 50 steps a DCO cycle throughout; the runs at
200 steps a cycle from ACQUIRE on (`make loop-steps` and its ss and ff runs, outside CI, commit
cc11d3f, schematic core) gave 19.4, 30.6 and 21.4 ps of TIE against 20.3, 31.6 and 24.5 at 50
steps, and the ff gap stands in signoff/pending (doc/notes/loop-bench-single-pass.md); they have
not been repeated on the extracted core. The fine gain near 800 MHz on the extracted core is 0.313,
0.383 and 0.253 MHz per LSB at tt, ss and ff (model bench, end points of the preset band), 7.8, 9.6
and 6.3 ps of reference phase per LSB and cycle, inside the 5 to 10 ps per LSB for which the
logic's gains were set and its bench runs (doc/logic.md), so the gains stand. The project's own
rows on the detector, divider, prescaler, output buffer, bias and settle benches were met at every
corner in the same run (doc/clock_path.md, doc/dac_bias.md). On the settle bench the DCO is within
one fine LSB of its final frequency 0.24, 0.30 and 0.20 us after bias enable at tt, ss and ff, well
inside the 0.64 us of BIAS_SETTLE, at codes read on the schematic core that now run at 768, 777
and 712 MHz (signoff/pending, settle_codes_extracted). doc/dco_tuning_tt.png shows the DCO's bands at tt,
doc/lock_tt.png the lock transient at tt and doc/plots/phase_noise_ss.png the DCO's phase noise by
source at ss (doc/plots/); these plots were drawn from runs on the schematic core and have not been
redrawn.

The logic bench closes the RTL around a behavioural loop. After a step of the target frequency in
LOCK (1 to 24 LSB and 1.2 % of either sign at 5.0, 6.8 and 9.0 ps per LSB) the loop was back in
LOCK within 162 reference cycles, with no band search (doc/notes/logic-relock-frequency-step.md).
The logic's flow (`make flow`, doc/datasheet.md) routed 3483 cells in 31,401 um2 with no violation
and met setup by 0.442 ns at the slow corner and hold by 0.094 ns at the fast one.

The model bench (model/model.py) took 24.2, 21.6 and 30.3 CPU minutes at tt, ss and ff in the
clean-clone run of 5197e74, over the 10 it aims at, the cold-start bench 9.8, 8.3 and 14.2, and the
DCO bench 6.2, 6.0 and 7.0. The whole run's wall and CPU minutes (above) meet the 90 minutes wall
aimed at on eight cores, but not the 200 CPU minutes that a two-core machine would need
(signoff/pending, ci_cpu_budget). Three planted faults are run by the IP's
sign-off: a prescaler stage clocked from the wrong phase (prescaler bench), cap-bank bit 4's switch
gates tied to vss in its schematic and its drawn layout alike (cold_lock_short on the cold-start
bench, 23.88 us at ff with no lock at N = 12 within the run, against 11.58 and 11.56 us at ss and
tt, in the fault stage of the clean-clone run of 5197e74) and a band search that keeps a trial bit on a
low count (logic bench). The block benches were run once at four corner crossings outside CI (`make
crossings`) on the schematic core, and every block met its rows there (doc/crossings.md); they have
not been repeated on the extracted core.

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
| `make loop` | installs the Python packages of requirements.txt, builds the co-simulated logic and the DCO core's layout and runs the loop bench at the typical corner as CI does (a transistor run started in lock and a settling run on the fitted model), printing lock, TIE and power, then a last line naming every row not met and whether signoff/pending lists it; it fails only for a row that is not measured or a miss that is not listed |
| `make test` | what CI runs: the same set-up, the DCO core's layout, pytest (pytest-xdist, PYTEST_JOBS workers, all cores by default), then `signoff run signoff/dco_core.toml` and `signoff run signoff/hasten.toml` whole |

Other targets: `make layout` draws the DCO core into build/layout, `make layout-png` redraws doc/dco_core_layout.png from it, `make flow` runs the logic through the kit's stock OpenROAD flow into build/flow and
prints violations, both slacks, cells, area and power, `make loop-behavioural` closes the same loop around behavioural analog blocks,
`make loop-whole` then runs the whole loop on transistors at tt from the preset codes and the 300 ps step, which gives model_agreement, and `make loop-steps` runs it twice, at 50 and at 200 steps a DCO cycle from ACQUIRE on,
`make plots` redraws the PNGs in doc/ from the last runs, and `.ci/run` checks the machine's tools
and runs `make test`. Every Python target installs requirements.txt (numpy, pytest, pytest-xdist and matplotlib)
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

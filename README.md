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

Every figure below is from the schematic with estimated wire loads (nothing is drawn or extracted
yet), made by `signoff run signoff/hasten.toml` inside `.ci/run` in a clean clone of commit 6dc065c
on 2026-12-22 (57 minutes wall, ending SIGNOFF OPEN). A later clean-clone run of commit c809c12 (49 minutes wall, SIGNOFF OPEN) gave the same loop figures at every corner and the model's bandwidth in the table. The loop rows come from the whole loop on
transistors with the RTL co-simulated. Rows whose bench is not built show "not built".

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low (dco.f_low_mhz) | at most 600 MHz | 360.6 | 256.2 | 530.3 | schematic | met |
| range_high (dco.f_high_mhz) | at least 800 MHz | 1191 | 927.9 | 1584 | schematic | met |
| band_overlap (dco.overlap_pct) | at least 30 % | 45.5 | 32.7 | 57.8 | schematic | met |
| tail_rc (dac.tau_ns) | at most 1.6 ns | 1.07 | 1.28 | 0.94 | schematic | met |
| fine_dac_dnl (dac.dnl_lsb, worst of 8 samples at tt) | at most 0.5 LSB | 0.23 | | | schematic | met |
| prescaler (prescaler.miscounts) | 0 edges | 0 | 0 | 0 | schematic | met |
| lock_typical (loop.locked) | 1 | 1 | | | schematic, RTL co-simulated | met |
| lock_all_corners (loop.locked) | 1 | 1 | 1 | 1 | schematic, RTL co-simulated | met |
| limit_cycle_tie (loop.tie_pp_ps) | at most 50 ps | 20.3 | 31.6 | 24.4 | schematic, RTL co-simulated | met |
| tie_window (loop.tie_cycles) | at least 60 | 60 | 60 | 60 | schematic, RTL co-simulated | met |
| power (loop.power_mw) | at most 14 mW | 8.33 | | | schematic, in lock | met |
| tracking_bandwidth (model.bandwidth_mhz, 20 ps peak) | at most 5 MHz | 2.668 | 3.952 | no figure | model, see below | met at tt and ss, pending |
| model_agreement, cold_lock, relock, random_jitter, monitor rows | | | | | model | not measured yet |
| logic_bench_failures (logic.failures) | 0 | 0 | | | RTL | met |
| logic_bench_cases (logic.cases) | at least 8 | 23 | | | RTL | met |
| calibration_failure_case (logic.cal_fail_cases) | at least 1 | 10 | | | RTL | met |
| reset_unknowns (reset.unknown_outputs) | 0 | 0 | | | RTL | met |
| flow_violations, setup_slack, hold_slack | | | | | flow | not built |

The loop starts from the preset codes that its own band table gives (band 6 and fine 129 at tt,
band 1 and 172 at ss, band 15 and 144 at ff) with the divided clock 298.9, 300.3 and 298.2 ps late,
and locks 63.5, 58.5 and 100.5 reference cycles after the step. The 60-cycle TIE window starts where
lock rises. The bench took 39.5, 34.2 and 50.3 CPU minutes at tt, ss and ff in that run, with the
other benches running beside it. It takes 50 steps a DCO cycle throughout. The same tt run at 200 steps a
cycle from ACQUIRE on (`make loop-steps`, outside CI) gave 19.4 ps of TIE against 20.3 ps, so 50
steps stand (doc/notes/loop-bench-single-pass.md). The project's own rows on the
detector, divider, prescaler, output buffer, bias and settle benches were met at every corner in
the same run (doc/clock_path.md, doc/dac_bias.md). On the settle bench the DCO is within one fine
LSB of its final frequency 0.24, 0.30 and 0.20 us after bias enable at tt, ss and ff, well inside
the 0.64 us of BIAS_SETTLE. doc/dco_tuning_tt.png shows the DCO's bands at tt, and doc/lock_tt.png
the lock transient at tt, both drawn from that run's folders (doc/plots/plot_tuning.py and
doc/plots/plot_lock.py). Random jitter and phase noise will be estimates from .noise and the impulse
sensitivity function (model/phase_noise.py, doc/phase_noise.md). It was run by hand at tt and ss
(`python3 model/phase_noise.py` with the settle bench's header and netlist), but its half-kick
linearity check was off by 32 and 68 %, so no phase-noise figure stands yet.

The loop model (model/model.py, doc/model.md) is the command bench model, with the oscillator
fitted to the corner's schematic band and fine tables. Its figures in the table come from the
run of c809c12. At ff the model's loop did not hold lock through the
phase modulation, so it gives no bandwidth there. The block benches were also run once at four
corner crossings outside CI (`make crossings`), and every block met its rows there
(doc/crossings.md).

## Sign-off

The project is judged by `signoff`, a tool the project needs and does not contain (it is installed on
the machine image at /usr/local/bin/signoff). `signoff run signoff/hasten.toml` runs every bench of
the configuration at the typical, slow and fast corners and holds each figure to the
specification's rows in signoff/hasten.limits.toml. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not
met yet, with its figure or reason, and every part of the specification not built yet.

## Use

Two commands do the set-up and the work on a fresh machine that has the EDA tools of the image
(ngspice 45 with its shared library libngspice, Verilator, Icarus Verilog, OpenVAF, Yosys and signoff):

| Command | What it does |
|---|---|
| `make loop` | builds the co-simulated logic and runs the closed loop on transistors at the typical corner, printing lock, TIE and power |
| `make test` | what CI runs: pytest, then `signoff run signoff/hasten.toml` whole |

Other targets: `make loop-behavioural` closes the same loop around behavioural analog blocks,
`make loop-steps` repeats the tt loop with 200 steps a DCO cycle from ACQUIRE on,
`make plots` redraws the PNGs in doc/ from the last runs, and `.ci/run` installs the Python
packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the analog top hasten_analog |
| benches/ | one plain ngspice deck a block, their post scripts, the transistor loop bench, its deck generator and the measurement helpers |
| rtl/ | the control logic in SystemVerilog and its d_cosim wrapper |
| model/ | the loop model: the Verilog-A oscillator, the behavioural blocks and the model's scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, logic testbenches, test cases and planted faults |
| doc/ | the datasheet sections, design notes, the design review table, plots and their scripts (doc/plots/) |

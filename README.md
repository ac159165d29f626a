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
yet), made by `signoff run signoff/hasten.toml` inside `.ci/run` in a clean clone of commit 6f1ed59
on 2026-12-21. The bias block and the band-table slot of the loop bench changed after that run
(commits ec7c487 and 23fc619), and those changes were not run through the whole sign-off again. Rows
whose bench is not built show "not built".

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low (dco.f_low_mhz) | at most 600 MHz | 357.8 | 253.3 | 526.8 | schematic | met |
| range_high (dco.f_high_mhz) | at least 800 MHz | 1206 | 940.7 | 1602 | schematic | met |
| band_overlap (dco.overlap_pct) | at least 30 % | 42.6 | 32.3 | 54.0 | schematic | met |
| tail_rc (dac.tau_ns) | at most 1.6 ns | 1.07 | 1.44 | 0.93 | schematic | met |
| fine_dac_dnl (dac.dnl_lsb, worst of 8 samples at tt) | at most 0.5 LSB | 0.32 | | | schematic | met |
| prescaler (prescaler.miscounts) | 0 edges | 0 | 0 | 0 | schematic | met |
| lock_typical (loop.locked) | 1 | 0 | | | schematic, RTL co-simulated | not met, pending |
| lock_all_corners (loop.locked) | 1 | 0 | 0 (rerun) | 0 | schematic, RTL co-simulated | not met, pending |
| limit_cycle_tie (loop.tie_pp_ps) | at most 50 ps | 403 (unlocked) | | not measured | schematic, RTL co-simulated | not met, pending |
| tie_window (loop.tie_cycles) | at least 60 | 60 | not measured (rerun, cycle slip) | not measured (cycle slip) | schematic | not met, pending |
| power (loop.power_mw) | at most 14 mW | 8.17 | | | schematic | met (measured while not locked) |
| model_agreement, cold_lock, relock, tracking_bandwidth, random_jitter, monitor rows | | | | | model | not built |
| logic_bench_failures (logic.failures) | 0 | 1 | | | RTL | not met, pending |
| logic_bench_cases (logic.cases) | at least 8 | 16 | | | RTL | met |
| calibration_failure_case (logic.cal_fail_cases) | at least 1 | 2 | | | RTL | met |
| reset_unknowns (reset.unknown_outputs) | 0 | 0 | | | RTL | met |
| flow_violations, setup_slack, hold_slack | | | | | flow | not built |

The loop at ss stopped in its band table (two edges in a 16 ns slot at the slowest bands). With
the slots lengthened to 22 ns (commit ec7c487) it was rerun alone with `signoff sim signoff/hasten.toml
loop --corner ss` in a clean clone: band 1, fine 209, a 300.4 ps start, not locked after 3.57 us
(32.6 CPU minutes), power 6.28 mW. At ff it started from band 15, fine 156 and did not lock either. The loop at
tt started from band 6, fine 158 with the divided clock 299.5 ps late and did not lock
within its 3.57 us (33.6 CPU minutes). Its preset code was about 7 LSB fast because the fine path
was still settling when ACQUIRE began (doc/notes/loop-preset-drift.md). The loop's block-swap runs
with a behavioural oscillator and every other block on transistors locked 0.85 us after the phase
step (doc/notes/loop-swap.md). The project's own rows on the detector, divider, prescaler, output
buffer and bias benches were met at tt, ss and ff in `signoff sim` runs of each bench
(doc/clock_path.md, doc/dac_bias.md). Since then the bias block holds the DAC's mirror bus near its
threshold while disabled, the DAC's cascode bias is faster and the bank's bottom plates are tied to
their ring nodes, so that the fine path and the DCO settle within one LSB well inside BIAS_SETTLE.
The settle bench's rows (fine_path_settle, dco_settle, dco_final_drift) were met at tt, ss and ff in
`signoff sim` runs after that change, as were range_low, range_high, band_overlap, tail_rc,
fine_dac_dnl and bias_settle. Their new figures are in doc/dco.md and doc/dac_bias.md, and the table
above still holds the older sign-off run. doc/dco_tuning_tt.png shows the DCO's bands at tt, and doc/lock_tt.png the transient of the unlocked tt run (drawn by model/plot_lock.py from that run's folder).
Random jitter and phase noise will be estimates from .noise and the impulse sensitivity function,
and the model that makes them is not built yet.

## Sign-off

The project is judged by `signoff`, a tool the project needs and does not contain (it is installed on
the machine image at /usr/local/bin/signoff). `signoff run signoff/hasten.toml` runs every bench of
the configuration at the typical, slow and fast corners and holds each figure to the
specification's rows in signoff/hasten.limits.toml. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not
met yet, with its figure or reason, and every part of the specification not built yet.

## Use

Two commands do the set-up and the work on a fresh machine that has the EDA tools of the image
(ngspice 45, Verilator, Icarus Verilog, OpenVAF, Yosys and signoff):

| Command | What it does |
|---|---|
| `make loop` | builds the co-simulated logic and runs the closed loop on transistors at the typical corner, printing lock, TIE and power |
| `make test` | what CI runs: pytest, then `signoff run signoff/hasten.toml` whole |

Other targets: `make loop-behavioural` closes the same loop around behavioural analog blocks,
`make plots` redraws the PNGs in doc/ from the last runs, and `.ci/run` installs the Python
packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the analog top hasten_analog |
| benches/ | one plain ngspice deck a block, with their post scripts |
| rtl/ | the control logic in SystemVerilog and its d_cosim wrapper |
| model/ | measurement helpers, the loop bench script and the deck generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, logic testbenches, test cases and planted faults |
| doc/ | the datasheet sections, design notes, the design review table and plots |

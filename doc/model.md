# Loop model

The loop model is the closed loop of doc/cosim.md with the behavioural analog top: the Verilog-A oscillator (model/dco_behavioural.va), which also gives the divided clock and fmon from its own phase, an XSPICE sense flop for the detector (model/behavioural/), and the RTL co-simulated through d_cosim. `model/model.py` runs it as the bench model (`signoff sim signoff/hasten.toml model --corner C`). At each corner it first measures the oscillator on the transistor analog top through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the Verilog-A oscillator to those figures, and then runs the model. Nothing is read from another bench's folder and nothing is cached, so the logic library and the oscillator model are built again in the run folder.

## Parameters

| Parameter | Source |
|---|---|
| Frequency of each band at fine 128 that a run reads | band table of benches/band_table.py (`table_frequencies`) on the schematic analog top, each band from the settled state of a band 0 run (doc/notes/band-table-settling.md), measured on demand (below) |
| Fine curve of the band nearest 800 MHz | the same code at fine 0, 64, 128, 192 and 255 in that band |
| Fine gain | line through the inner three fine codes, printed as kfine_model_mhz_per_lsb, beside the end-point gain kfine_mhz_per_lsb |
| Fine nonlinearity | largest departure of the five fine codes from their end-point line, in LSB (fine_nonlinearity_lsb) |
| Fine bit weights (fine_weight_0 to fine_weight_7) | DC sweep of fine_dac over all 256 codes, with its bias and the DCO core as load (`fit.dac_weights`) |
| Detector decision point and latency | transient of bbpd with div2 and div678 driving div as in the analog top, at 41 skews of the reference (`fit.detector_parameters`) |
| Dividers, prescaler | exact, from the oscillator's phase (the div and prescaler benches count no wrong period or edge) |

We reuse the loop bench's slot length, because shorter slots leave too few edges in the slowest bands at ss.

The fine curve bows by about 10 LSB against its end-point line at tt, while the Verilog-A model is linear within a band. The model therefore takes its slope from the inner codes, which is where the loop works near 800 MHz. Every other band gets its measured mid-code frequency and the chosen band's relative fine range.

### Bands measured on demand

The bench doesn't measure all 32 bands. `band_table.BandTable` finds the band nearest 800 MHz, and the bands nearest 600 and 700 MHz, by bisection on the band code, since the bank's bands fall in frequency as the code rises. The three searches run side by side, about five rounds of one to three bands each. The bench then measures band 0, which the bank holds in reset, and the bands beside each of those it found. Every run records the band bus, and `model.run_measured` checks afterwards which bands each run read. A band that no table held yet is measured, its row written into the card, and the runs that read it are run again, for up to four rounds. A run with the bank held (quiet_up and quiet_down) reads only the held band, whatever the logic's band search does. Rows of bands that no run reads get a period interpolated in band code between measured bands. The Verilog-A model reads such a row only while a band change sweeps its soft code past it, within a bridge edge. Where the bisection's bands do not fall with the code, as with a bank bit that never switches, the whole table is measured and the nearest band is taken from it. The bench prints the measured bands only, and bands_measured with the number of tables.

At tt (`signoff sim signoff/hasten.toml model --corner tt` on the code of commit 05de700, alone on the machine but for one loop bench) the bench measured 12 bands in six tables, ran no run again, and printed every figure and every run line as the clean-clone run of commit 7db540b did. The tables took 4.07 CPU minutes and the bench 18.0, against 14.9 and 33.3 in that clean-clone run, where eight cores were shared by every bench.

### Fine DAC and detector

model/fit.py measures both at the bench's own corner, and the bench prints each figure with its source. The DAC sweep takes well under a CPU minute and the two detector runs about two.

The DAC deck drives the eight code bits through kit buffers from one behavioural source that a DC sweep steps through every code, and loads vtune with the DCO core and its 15 fF wire. The bit weights are the least-squares fit of vtune over the 256 codes to an offset plus one weight a bit, in end-point LSB and scaled to add up to 255, so the model keeps its end points. The DAC has 15 unary cells of 16 LSB and four binary bits, so the upper four weights stand for the unary array only on average. dco_behavioural.va adds up the bits with these weights (binary by default), and `fit.carry_steps` gives the step at each major carry. The largest departure is printed as fine_carry_dnl_lsb.

The detector deck drives bbpd as the analog top does. A kit buffer clocks div2 at 800 MHz through the top's 9 fF tap wire, div2 drives div678 through its 6 fF wire, div678 divides by 8 (s1 and s0 through kit buffers, as at N = 16) and drives div through the top's 12 fF wire, and the reference comes from a source with 100 ps edges through the kit buffer that drives the loop deck's ref pin. The wire loads are read from circuits/hasten_analog.spice. The sign drives the logic's input buffer. Since the counter has no reset, a first run of six reference cycles gives its phase (the last rising edge of div) and the reference buffer's delay. The second run repeats its first four cycles and then places one reference edge a 20 ns cycle so that it reaches the pin a set skew before div: -20 ps, then -20 ± 2, ± 4 and so on up to ± 40 ps, alternating in sign. The bench fails if a skew at the pins misses its planned value by more than 20 ps, which would mean that the counter's phase moved between the runs. Steps of 5 ps over the whole run cost 8 CPU minutes at tt, so the deck takes 25 ps steps with a marker source that puts a breakpoint every 2.5 ps over the 400 ps after each reference source edge. At tt that moved the decision point by 0.2 ps against uniform 5 ps steps (-18.8 against -19.0 ps with 80 skews).

The skew that counts is the one measured between the pins. The sign is read just before the next edge (it is high when the divided clock is early). The decision point is the middle of the span from the latest skew read as early to the earliest one read as late, and that span is printed as the window. With a clean detector it is the 2 ps between two tested skews, an upper bound. The latency is the longest delay from the reference edge to the sign's crossing among skews at least 5 ps from the decision point, and the skews must reach that far on both sides.

The behavioural detector takes both through parameters of hasten_analog_behavioural. A positive detector_offset delays the sense flop's clock and a negative one the divided clock, so the flop decides where the divided clock is detector_offset late. The retiming delay is the latency less the stand-in's own 36 ps (flop and output edge). The stand-in is a noiseless flop, so it has no window of its own, and the measured window is printed only. The defaults (no offset, 2 ns) are the earlier stand-in.

| Figure at tt | Value |
|---|---|
| fine_weight_0 to fine_weight_3 | 0.996, 1.991, 3.983, 7.967 |
| fine_weight_4 to fine_weight_7 | 15.94, 31.91, 63.98, 128.23 |
| fine_carry_dnl_lsb (carry into bit 7) | 0.47 |
| detector_offset_ps | -16.7 |
| detector_window_ps | 2.09 |
| detector_latency_ns | 1.697 |

These come from the schematic at tt, printed by `signoff sim signoff/hasten.toml loop --corner tt --out build/sim-loop-tt` on commit c45a946. The earlier deck, with div driven from a kit buffer and the 12 fF load, gave -22.8 ps, 2.0 ps and 1.696 ns at tt (commit 58e066c), and without the load -0.78 ps. In the locked transistor loop of the same run the sign changed at -21.6 ps. ss and ff have not been run with this deck.

## Agreement with the transistor loop

The bench loop compares the model with its own transistor run (`model/agreement.py`, called by benches/loop.py once the transistor figures are printed). The model runs the same single pass as the transistors, through the same `loop.loop_run`, from the same preset codes, with the same pause before ACQUIRE and the same shift of the reference that leaves the divided clock 300 ps late. Only the analog top is behavioural, with the card of the bench's own band and fine tables, the fine bit weights and the detector parameters above. Each model pass runs in a process of its own, because libngspice can't load a second circuit into a process that has run one.

Where the target frequency falls between two fine codes sets how long the loop takes to settle, and a separately fitted model can't place it within 0.1 LSB. The model's oscillator offset is therefore searched until its locked integrator matches the transistor run's. The locked integrator of either run is the time average of the integrator, read through the co-simulated RTL, over the 60 cycles from the first rise of lock. The first pass takes its offset from the tuning law so that 800 MHz falls at the transistor run's locked integrator. In LOCK the integrator dithers by a few sixteenths of an LSB around a centre that moves with the offset in steps of about one LSB, so further passes halve the nearest bracket once two passes straddle the target, and before that step by the tuning law (at least one LSB where a pass did not move). The search stops within 0.1 LSB or after five passes, and the bench fails if the integrators still differ by more.

The model's oscillator follows a new fine code with a first-order lag (`tau` of dco_behavioural.va), which each bench that fits the model measures on the schematic analog top at its corner: from the settled band 0 state at fine 128 the code steps to 64 and back, and each step's lag is where the lines of the output's phase before the step and after it has settled cross, less the step time (`fit.fine_path_lag`, printed as fine_lag_fast_ns, fine_lag_slow_ns and their mean fine_lag_ns). Without it the model took a code step up to 2 ns early, and its phase after each large step was 20 to 45 ps off the transistors' (doc/notes/model-fine-lag.md).

The model's detector takes its decision point, like its latency, from the detector bench above, which drives div from div678 as the analog top does (printed as model_detector_offset_ps). Until commit c45a946 the bench drove div from a kit buffer, 1 to 18 ps off the loop, and the model took the decision point from the transistor run's own signs over its locked window instead, which fitted the comparison partly to the run it judges (doc/notes/detector-fit-counter-drive.md). The phase error at which the sign changes over the locked window (`agreement.locked_decision`) is now printed for either run as a diagnostic only (transistor_decision_ps and model_decision_ps). The loop bench moves its pulse reference by altering it in the paused run, and the behavioural detector's marker, ten pulse trains of the reference's period with corners 4 ps apart over 160 ps, is altered with it, so the model's decision is resolved to a few ps after the step as before it.

Settling is read from the phase error at every reference edge, at the detector's inputs (the divided clock's nearest rising edge less the reference's, both at half the supply), from the stepped edge on (R25). A run's settle cycles are the cycles from that edge until the error stays for good within the transistor run's TIE (peak to peak, twice its half-width) of the run's own median over the last 60 edges, which are its lock window. settle_error_pct is the difference of the model's and the transistors' settle cycles as a share of the transistor figure. The bench also prints settle_rms_ps, the rms difference of the two error trajectories over the first 100 cycles, the first pass's settle cycles before the offset search (first_pass_settle_cycles), both locked integrators, both lock_cycles, the offset and each pass's integrator. The first rise of lock moves in steps of a 32-cycle window, so it is printed but is not the settling figure.

Applied to the waveforms of the clean-clone CI run of commit cc11d3f (schematic), with model passes rerun with the lag, the moving marker and the transistor run's decision point, this gives 24 transistor against 38 model cycles at tt (58.3 %), 18 against 22 at ss (22.2 %) and 57 against 57 at ff (0 %); settle_rms_ps 20.7, 23.9 and 17.8 (25.3, 25.4 and 36.0 before). The runs agree within 5 ps for nine cycles after the step at tt and then read one sign differently, which moves the settle cycles by a dozen. The clean-clone CI run of commit 72e87e3 printed the same settle_error_pct (58.33, 22.22 and 0) with settle_rms_ps 20.71, 23.85 and 17.69. model_agreement is missed at tt and ss, and since it was met in earlier runs CI fails on it (doc/notes/model-fine-lag.md). With the decision point from the detector bench driven as in the analog top, `signoff sim signoff/hasten.toml loop --corner tt --out build/sim-loop-tt` on commit c45a946 gave 24 transistor against 25 model cycles at tt (settle_error_pct 4.17, settle_rms_ps 21.55, the locked integrator matched on the first pass), so model_agreement is met at tt. The same bench at ss and ff on 153cff9 gave 18 against 22 cycles at ss (22.22 %, still missed) and 57 against 59 at ff (3.51 %). The whole bench took 39.5 CPU minutes (tables 3.7, transistor run 29.7, fits beside it 3.6, model 2.5) and 35.8 minutes wall.

| Figure at tt | Transistors | Model |
|---|---|---|
| Preset codes | band 6, fine 129 | the same |
| Start phase error (ps) | 298.9 | 286.8 |
| Locked integrator (LSB) | 129.906 | 129.952 |
| Model offset | | -1.71e-4, on the first pass |
| TRACK, cycles after the step | 26.5 | 29.5 |
| lock_cycles | 63.5 | 102.5 |
| settle_error_pct | | 61.4 |
| CPU minutes | 39.9 | 3.85 (build and one pass) |

These come from `signoff sim signoff/hasten.toml loop --corner tt --out /tmp/agree_loop_tt` at commit 79d66dc, schematic at tt for the transistor column and the model fitted to it for the other, and the run took 43.7 CPU minutes in all. That commit measured the detector without the wire load on div (decision point -0.78 ps, window 0.50 ps, latency 1.695 ns). The TRACK row was read afterwards from the recorded states and is not printed by the bench. model_agreement was missed, and the note on the model's agreement at tt explains why and what changed.

The same command at commit 58e066c, with the detector measured under the wire load (decision point -22.8 ps), gave the same transistor figures and a model that matched the locked integrator on its first pass (129.946, offset -1.71e-4), started 286.8 ps late and locked 65.5 cycles after the step. settle_error_pct was 3.1, so model_agreement is met at tt. The model half took 2.2 CPU minutes and the whole bench 52.3, of which 50.1 were the tables, the fits and the transistor pass with other runs beside them.

In the clean-clone CI run of commit 657d992 the three corners gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| Transistor lock_cycles | 63.5 | 58.5 | 100.5 |
| Model lock_cycles | 65.5 | 62.5 | 100.5 |
| Locked integrator, transistors (LSB) | 129.906 | 171.002 | 129.902 |
| Locked integrator, model (LSB) | 129.952 | 170.969 | 129.956 |
| Offset passes | 1 | 1 | 1 |
| settle_error_pct | 3.1 | 6.8 | 0.0 |
| Model half, CPU minutes | 2.2 | 2.3 | 2.3 |


## Runs

The oscillator integrates its frequency into a phase φ in DCO cycles. The divided clock is a smooth square wave of φ/N with the duty cycle of the counter's top bit, and fmon one of φ/8 (doc/cosim.md gives the equations). Every run except the jitter transfer holds the 800 MHz output still (`full_rate=0`), so the simulator follows only the 50 MHz reference, the divided clock and the 100 MHz fmon, with steps of up to 2 ns. These runs also leave out the kit buffers around the behavioural top (`drivers=False`), whose transistors cost about 20 times the rest of the deck, and they resolve the detector's decision with breakpoints 0, 2, 6 and 24 ps either side of each reference edge. The jitter transfer keeps the 800 MHz output and breakpoints every 4 ps over ±80 ps.

The bench runs these transients, three at a time (MODEL_JOBS sets the number).

| Run | N | Start | Length | Gives |
|---|---|---|---|---|
| transfer | 16 | preset codes | 260 cycles, then the tones | bandwidth_mhz |
| cold_N | 12, 14, 16 | cold start, band search | 24 us | cold_lock_us |
| monitor_N | 12, 14, 16 | preset codes | two monitor windows | monitor_error_pct |
| relock_N_C | 12, 14, 16 | preset codes, model moved so that I holds C = 16.5, 128.5 or 239.0 | 16 dropouts | relock_us |
| flag_up, flag_down | 16 | preset codes, tune node stuck 1.2 % off | three windows | flag_windows |
| quiet_up, quiet_down | 16 | preset codes, tune node stuck 0.8 % off | until FAIL (5720 cycles) | false_flags |

Every run writes CODES and then CTRL with a BIAS_SETTLE of 32 cycles, as the other loop decks do.

### Cold start

CTRL is written without preset, so the sequencer settles the bias and runs the band search from band 16 at fine 128. cold_lock_us is the time from the first recorded sample out of RESET (where enable is taken) to the first rise of lock, worst of the three N. A start that has not locked by the end of the run prints the run's length from enable as a lower bound, marked "at least", which misses the 20 us limit.

The same three runs also make a bench of their own, coldstart (`model/coldstart.py`), so that a fault on the band table can be caught without the rest of the model. It measures the band and fine tables, the fine DAC's bit weights and the detector as the model bench does, builds the same card and runs `model.cold_plan` through `model.run_measured`, which measures the bands that the band search reads and no others, and `model.cold_start_figure` prints cold_lock_us from them. Its decks are the model bench's cold_12, cold_14 and cold_16 to the character. We kept the two fits, which cost about 1.3 CPU minutes against 11 for the tables, because the three runs on the tables of the model run at tt, with the stand-in's default detector and binary bit weights, gave a cold start at N = 12 of 10.52 us against 11.20 us, although the worst of the three moved only from 11.70 to 11.68 us. The project's row cold_lock_short holds coldstart.cold_lock_us to the specification's 20 us at every corner.

| coldstart at commit 48c75cf | tt | ff | ff, bank fault |
|---|---|---|---|
| Cold start at N = 12, 14, 16 (us) | 11.20, 10.28, 11.70 | 12.26, 12.04, 9.94 | none, none, 10.46 |
| cold_lock_us | 11.7 | 12.26 | 23.88, at least |
| CPU minutes (tables) | 12.6 (10.8) | 14.1 (11.2) | 17.5 (14.5) |

These come from `MODEL_JOBS=1 signoff sim signoff/hasten.toml coldstart --corner C --out build/runs/coldstart_C`, on the schematic, and the fault column from the same command in a copy of the worktree with tests/faults/cap_bank_bit4_gate_tied.patch applied by `git apply`. Each matches the model bench's cold_lock_us at its corner. Those runs took steps of up to 1 ns. With 2 ns the cold starts of the same decks at tt, ff and ff with the fault gave the same times.

### Relock

The reference stops for 2 us after a rising edge, with the codes held by the logic, and comes back k/16 of a period later than its old grid for the k-th dropout, k = 0 to 15, so the returning edge meets the free-running divided clock at 16 phases across a period. Each dropout starts 125 cycles after the previous return. relock_us is the time from the returning edge to the next rise of lock, worst of all 144 cases (16 phases, three N, three held integrators). Lock must be high at the last edge before each dropout and low when the reference returns. A case without a rise of lock within its 125 cycles, or one whose dropout began out of lock, has no time, and the bench then prints 2.5 us as a lower bound.

The held integrator is set by moving the whole fitted law with the model's `offset` until N·50 MHz falls at code C of the band nearest it. The loop's fine code dithers between floor(I) and floor(I) + 1, so a target of 239.5 lets floor(I) reach 240 and re-centre, while 239.0 keeps it at 238 and 239. The bench prints the offset and the integrator range read at the start of each dropout.

### Monitor

monitor_error_pct is the largest count error against 128N over the kept windows that ran wholly in lock, in % of 128N, worst of the three N. The count is read from the co-simulation vector (MON_COUNT's count and valid bit, and a toggle at every judged window) and the prescaler is exact, so the error is that of the window timing and the count's synchroniser, with no trim.

For flag_windows the oscillator's tune node is stuck (`fine_stuck`) at the code that puts the preset band 1.2 % above or below 800 MHz, and the whole sequencer runs from a preset start. flag_windows counts the judged windows up to the first that leaves freq_fault set, worst of both signs. For false_flags the tune node is stuck 0.8 % either way and the bank is held as well (`band_stuck`), so that every window sees the stuck deviation. This was chosen while re-centring in TRACK still stepped the band of a loop whose tune node was stuck, which moved the DCO by about 5 % and was rightly flagged. The logic now re-centres only after a passing lock window, and the logic bench's s1_stuck_fine case, with the tune node alone stuck, flags no 0.8 % window, but the model has not been rerun with the bank free. false_flags counts the flags of every kept window over both signs. The loop can't lock with a stuck oscillator, so the sequencer ends in FAIL after its second timeout, where the monitor stops, and each sign judges two windows rather than the eight that the specification names.

### Jitter transfer

After the loop locks from the preset codes at N = 16, the reference edges are moved by a sinusoidal phase modulation of 20 ps peak from edge 260 on, one tone after the other in one transient. The tones are 1, 2.5, 5 and 10 MHz, each held for a whole number of its periods (100, 60, 60 and 40 reference cycles) so that the reference phase stays continuous between tones. The first 10 cycles of each tone are dropped while the loop settles onto it. The time deviation of every rising edge of the oscillator output from an 800 MHz grid is fitted with the tone, an offset and a drift, and the transfer is the ratio of that tone to the reference's. The loop must hold LOCK through the whole modulation, or the bench gives no bandwidth. The -3 dB bandwidth is interpolated on log axes between the two tones that straddle 0.707. The transfer table is written to transfer.csv in the run folder for the random-jitter estimate.

A bang-bang loop is nonlinear, so its transfer depends on the amplitude. At 20 ps the modulation is a few times the loop's own limit cycle, which is the regime of the specification's jitter.

## Results

The detector rows below come from the earlier deck, with div driven from a kit buffer, and the model bench has not been run with the deck that drives div from div678 (-16.7 ps at tt in the loop bench of commit c45a946). The tt and ss figures below come from the clean-clone CI run of commit 657d992 (`signoff run signoff/hasten.toml` inside `.ci/run`, 2026-12-22), the model fitted to the schematic at each corner. The ff column comes from the same run. An earlier `MODEL_JOBS=2 signoff sim signoff/hasten.toml model --corner C` of the same model code at each corner gave the same figures to the last digit.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band chosen for 800 MHz | 6 | 1 | 15 |
| Preset fine code in the model | 131 | 172 | 144 |
| Fine gain, inner codes (MHz/LSB) | 0.273 | 0.331 | 0.229 |
| fine_carry_dnl_lsb (carry into bit 7) | 0.47 | 0.51 | 0.45 |
| detector_offset_ps | -22.8 | -30.3 | -15.2 |
| detector_window_ps | 2.0 | 2.0 | 2.0 |
| detector_latency_ns | 1.70 | 2.41 | 1.22 |
| cold_lock_us (limit 20, stretch 12) | 11.7 | 11.6 | 12.26 |
| relock_us (limit 2) | 1.47 | 1.99 | 1.65 |
| monitor_error_pct (limit 0.1) | 0 | 0 | 0 |
| flag_windows (limit 2) | 1 | 1 | 1 |
| false_flags (limit 0) | 0 | 0 | 0 |
| bandwidth_mhz, 20 ps peak (limit 5) | 2.505 | 3.87 | 2.679 |
| pn_1mhz_dbc (estimate) | -98.46 | -94.09 | -100.09 |
| rj_ps (estimate, limit 15 at ss) | 2.00 | 3.39 | 1.69 |
| CPU minutes | 27.7 | 26.5 | 32.7 |

| Transfer (20 ps peak) | tt | ss | ff |
|---|---|---|---|
| 1 MHz | 1.090 | 1.085 | 1.043 |
| 2.5 MHz | 0.708 | 1.027 | 0.767 |
| 5 MHz | 0.400 | 0.568 | 0.339 |
| 10 MHz | 0.165 | 0.257 | 0.112 |

The cold start spends about 8.7 us in the band search (six counts of 4 + 64 cycles and the count's return), so tt and ss meet the 12 us stretch goal by a few hundred ns and ff misses it by 0.26 us. Every relock now takes 1.1 to 2.0 us. Before the lock window accepted chains of up to 15 runs of one, the relocks with the target half an LSB between codes waited for windows that the detector refused, up to 2.07 us at tt and past 2.5 us at ss and ff (see the note on relocks past 2 us). The held integrators read at the dropouts lie between 16.75 and 17.0, 127.9 and 128.2, and 238.8 and 239.1 at every N and corner. The monitor counted exactly 128N in the second window of every preset run, and one edge over or under in some first windows, which start in ACQUIRE. A count error of one edge would be 0.065 % at N = 12.

At ff the model used to lose lock under the modulation because lock came after it had started (see the note on the ff modulation). With the modulation from edge 260, the loop holds lock through all four tones at every corner.

The bench prints the CPU minutes of each part beside cpu_minutes. At tt (`MODEL_JOBS=1 signoff sim signoff/hasten.toml model --corner tt`, commit c2c36e3) it took 21.1 CPU minutes: 8.2 for the band and fine tables, 1.1 for the fine DAC and detector fits, 7.2 for the model runs, of which the relocks (9 runs of 78 us) took 2.7 and the two runs to FAIL with the stuck oscillator (114 us each) 1.7, and 4.5 for the phase-noise estimate. The runs that hold the output still take steps of up to 2 ns since that commit, which cut their time points by 12 % and left every figure at tt unchanged. The model, coldstart and loop benches now run their measurements side by side. The band table's runs go to four decks at once (`band_table.table_parts` splits them at run boundaries into parts of nearly equal simulated time), and the fine DAC sweep, the detector run and the fine path lag run beside the tables (`model.measured_blocks`), or in the loop bench beside the transistor loop, since only the model passes need them. Each deck is the one it was, so the figures do not move: `signoff sim signoff/hasten.toml coldstart --corner ff` gave the same band table, fits and cold_lock_us = 12.06 before and after, in 12.8 and 8.2 minutes wall (commit f68ab7d beside two loop benches and a coldstart of a patched copy; the change beside a loop and a model bench, with more runs at once on the same eight cores, where its CPU time rose from 13.0 to 18.4 minutes). The CPU time of each part is now taken from its runs' own times. The model and coldstart benches ran at niceness 10 in commits 2271b8c and bc54367, so that the transistor loop would keep its cores; the spec stage took as long as without it, and at that priority a deck's wall time is no longer bounded by its work, so the benches run at the normal priority again (doc/notes/ci-table-decks.md). In the clean-clone CI run of commit 2271b8c the fault stage took 800 s against about 1500 s in the run before, while the spec stage took as long as before (3894 s) and the benches' CPU time rose by about a third, since the extra decks slow every run on cores that the other benches already fill (doc/notes/ci-table-decks.md). The bench is still about twice the 10 CPU minutes it aims at. The note on the model bench's CPU time gives both runs part by part and the changes that were tried and not taken.

## Planted fault

tests/faults/cap_bank_bit4_gate_tied.patch ties the gate of cap-bank bit 4's switch to vss, so bands 16 to 31 repeat bands 0 to 15. At ff the 600 and 700 MHz targets then lie below band 15's fine range, and the cold starts at N = 12 and 14 never lock. The fault's entry in signoff/hasten.toml names spec:cold_lock_short, the row of the coldstart bench, so the sign-off reruns that bench alone at every corner rather than the whole model bench, which took 68.6 CPU minutes over the three corners in the clean-clone run. On a patched copy at ff the coldstart bench measured the faulty band table (1476 to 803 MHz, twice over) and printed cold_lock_us = 23.88 as a lower bound, so cold_lock_short fails at ff. Without the patch it gave 12.26 us (table under Cold start). Since the bench measures only the bands that its runs read, a patched copy at ff of the code of commit 05de700 (`signoff sim signoff/hasten.toml coldstart --corner ff`) measured 6 bands in 9.86 CPU minutes and printed the same lower bound, with no lock at N = 12 and 14. At tt and ss those targets sit in bands below 16, so the fault does not show at those corners, and it was not run there.

## Not built yet

Every model row is printed at every corner, the phase-noise figures among them (doc/phase_noise.md), although their rows are stated at tt and ss only.

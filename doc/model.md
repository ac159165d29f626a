# Loop model

The loop model is the closed loop of doc/cosim.md with the behavioural analog top: the Verilog-A oscillator (model/dco_behavioural.va), the XSPICE dividers, detector and prescaler of model/behavioural/, and the RTL co-simulated through d_cosim. `model/model.py` runs it as the bench model (`signoff sim signoff/hasten.toml model --corner C`). At each corner it first measures the oscillator on the transistor analog top through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the Verilog-A oscillator to those figures, and then runs the model. Nothing is read from another bench's folder and nothing is cached, so the logic library and the oscillator model are built again in the run folder.

## Parameters

| Parameter | Source |
|---|---|
| Frequency of every band at fine 128 | band table of benches/loop.py (`table_frequencies`), 32 slots of 22 ns on the schematic analog top |
| Fine curve of the band nearest 800 MHz | the same code at fine 0, 64, 128, 192 and 255 in that band |
| Fine gain | line through the inner three fine codes, printed as kfine_model_mhz_per_lsb, beside the end-point gain kfine_mhz_per_lsb |
| Fine nonlinearity | largest departure of the five fine codes from their end-point line, in LSB (fine_nonlinearity_lsb) |
| Fine bit weights (fine_weight_0 to fine_weight_7) | DC sweep of fine_dac over all 256 codes, with its bias and the DCO core as load (`fit.dac_weights`) |
| Detector decision point and latency | transient of bbpd with 40 skews of the divided clock (`fit.detector_parameters`) |
| Dividers, prescaler | the behavioural stand-ins as they are (exact counters) |

We reuse the loop bench's slot length, because shorter slots leave too few edges in the slowest bands at ss. The band and fine tables take about 7 CPU minutes and the model run about 5.

The fine curve bows by about 10 LSB against its end-point line at tt, while the Verilog-A model is linear within a band. The model therefore takes its slope from the inner codes, which is where the loop works near 800 MHz. Every other band gets its measured mid-code frequency and the chosen band's relative fine range.

### Fine DAC and detector

model/fit.py measures both at the bench's own corner, and the bench prints each figure with its source. Both runs together take well under a CPU minute.

The DAC deck drives the eight code bits through kit buffers from one behavioural source that a DC sweep steps through every code, and loads vtune with the DCO core and its 15 fF wire. The bit weights are the least-squares fit of vtune over the 256 codes to an offset plus one weight a bit, in end-point LSB and scaled to add up to 255, so the model keeps its end points. The DAC has 15 unary cells of 16 LSB and four binary bits, so the upper four weights stand for the unary array only on average. dco_behavioural.va adds up the bits with these weights (binary by default), and `fit.carry_steps` gives the step at each major carry. The largest departure is printed as fine_carry_dnl_lsb.

The detector deck drives ref and div through kit buffers, as the bbpd block bench does, and adds the analog top's 12 fF wire load on div, with one skew of the divided clock a 10 ns cycle. The load delays div at the pins by about 48 ps at tt, so the skews at the sources are centred 40 ps early and run 2, 4 and so on up to 80 ps either way, alternating in sign. The skew that counts is the one measured between the pins. The sign is read just before the next edge (it is high when the divided clock is early). The decision point is the middle of the span from the latest skew read as early to the earliest one read as late, and that span is printed as the window. With a clean detector it is the 2 ps between two tested skews, an upper bound. The latency is the longest delay from the reference edge to the sign's crossing among skews at least 5 ps from the decision point, and the skews must reach that far on both sides.

The behavioural detector takes both through parameters of hasten_analog_behavioural. A positive detector_offset delays the sense flop's clock and a negative one the divided clock, so the flop decides where the divided clock is detector_offset late. The retiming delay is the latency less the stand-in's own 36 ps (flop and output edge). The stand-in is a noiseless flop, so it has no window of its own, and the measured window is printed only. The defaults (no offset, 2 ns) are the earlier stand-in.

| Figure at tt | Value |
|---|---|
| fine_weight_0 to fine_weight_3 | 0.996, 1.991, 3.983, 7.967 |
| fine_weight_4 to fine_weight_7 | 15.94, 31.91, 63.98, 128.23 |
| fine_carry_dnl_lsb (carry into bit 7) | 0.47 |
| detector_offset_ps | -22.8 |
| detector_window_ps | 2.0 |
| detector_latency_ns | 1.696 |

These come from the schematic at tt, printed by `signoff sim signoff/hasten.toml loop --corner tt --out /tmp/agree_loop_tt` (commit 58e066c). Without the wire load on div the decision point was -0.78 ps, near the block bench's figures in the note on the detector's sampling offset. The 12 fF moves it by 22 ps, and the transistor loop at tt held the divided clock 21.2 ps early on average in lock, which is where the loaded figure puts it. ss and ff have not been run with these decks.

## Agreement with the transistor loop

The bench loop compares the model with its own transistor run (`model/agreement.py`, called by benches/loop.py once the transistor figures are printed). The model runs the same single pass as the transistors, through the same `loop.loop_run`, from the same preset codes, with the same pause before ACQUIRE and the same shift of the reference that leaves the divided clock 300 ps late. Only the analog top is behavioural, with the card of the bench's own band and fine tables, the fine bit weights and the detector parameters above. Each model pass runs in a process of its own, because libngspice can't load a second circuit into a process that has run one.

Where the target frequency falls between two fine codes sets how long the loop takes to settle, and a separately fitted model can't place it within 0.1 LSB. The model's oscillator offset is therefore searched until its locked integrator matches the transistor run's. The locked integrator of either run is the time average of the integrator, read through the co-simulated RTL, over the 60 cycles from the first rise of lock. The first pass takes its offset from the tuning law so that 800 MHz falls at the transistor run's locked integrator. In LOCK the integrator dithers by a few sixteenths of an LSB around a centre that moves with the offset in steps of about one LSB, so further passes halve the nearest bracket once two passes straddle the target, and before that step by the tuning law (at least one LSB where a pass did not move). The search stops within 0.1 LSB or after five passes, and the bench fails if the integrators still differ by more.

The settling figure of both runs is the bench's lock_cycles, the reference cycles from the first stepped edge to the first rise of lock. settle_error_pct is the difference as a share of the transistor figure. The bench prints both locked integrators, both lock_cycles, the offset and each pass's integrator.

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

The same command at commit 58e066c, with the detector measured under the wire load (decision point -22.8 ps), gave the same transistor figures and a model that matched the locked integrator on its first pass (129.946, offset -1.71e-4), started 286.8 ps late and locked 65.5 cycles after the step. settle_error_pct was 3.1, so model_agreement is met at tt. The model half took 2.2 CPU minutes and the whole bench 52.3, of which 50.1 were the tables, the fits and the transistor pass with other runs beside them. ss and ff have not been run.

## Jitter transfer

After the loop locks from the preset codes at N = 16 (800 MHz), the reference edges are moved by a sinusoidal phase modulation of 20 ps peak, one tone after the other in one transient. The tones are 1, 2.5, 5 and 10 MHz, each held for a whole number of its periods (100, 60, 60 and 40 reference cycles) so that the reference phase stays continuous between tones. The first 10 cycles of each tone are dropped while the loop settles onto it. The time deviation of every rising edge of the oscillator output from an 800 MHz grid is fitted with the tone, an offset and a drift, and the transfer is the ratio of that tone to the reference's. The loop must hold LOCK (the tracking gear) through the whole modulation, or the bench fails. The -3 dB bandwidth is interpolated on log axes between the two tones that straddle 0.707. The transfer table is written to transfer.csv in the run folder, whose path the bench prints, for the random-jitter estimate.

A bang-bang loop is nonlinear, so its transfer depends on the amplitude. At 20 ps the modulation is a few times the loop's own limit cycle, which is the regime of the specification's jitter.

## Results

Every figure below comes from the model fitted to the schematic at that corner, from `signoff sim signoff/hasten.toml model --corner C --out /tmp/model_C` with C the corner, the three corners running at once.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band chosen for 800 MHz | 6 | 1 | 15 |
| Fine gain, end points (MHz/LSB) | 0.267 | 0.330 | 0.221 |
| Fine gain, inner codes (MHz/LSB) | 0.273 | 0.331 | 0.229 |
| Fine nonlinearity (LSB) | 9.8 | 12.6 | 10.4 |
| Preset fine code in the model | 131 | 172 | 144 |
| Transfer at 1 MHz | 1.13 | 1.16 | none |
| Transfer at 2.5 MHz | 0.76 | 1.16 | none |
| Transfer at 5 MHz | 0.34 | 0.55 | none |
| Transfer at 10 MHz | 0.21 | 0.24 | none0 |
| bandwidth_mhz (20 ps peak) | 2.67 | 3.95 | none |
| CPU minutes, ngspice | 12.9 | 11.9 | none |

The table above was made before the model took the fine bit weights and the detector parameters. With them, `signoff sim signoff/hasten.toml model --corner tt --out /tmp/agree_model_tt` (model fitted to the schematic at tt, beside the transistor loop bench, at a commit whose detector deck had no wire load on div, so a decision point of -0.78 ps) kept band 6 and preset fine 131 and gave a transfer of 1.18, 0.69, 0.39 and 0.16 at 1, 2.5, 5 and 10 MHz and a bandwidth_mhz of 2.39, against 2.67 without them. It took 15.6 CPU minutes, with the band table slowed by the runs beside it. ss and ff have not been run with the new parameters.

At ff the model's loop did not hold lock from the start of the modulation on, so the bench exited with an error and gave no transfer. We have not yet looked at whether lock came late or dropped under the modulation.

The bench takes about 12 to 13 CPU minutes a corner, a little above the 10 we aimed at, and the band table is half of it.

## Not built yet

cold_lock_us, relock_us, monitor_error_pct, flag_windows and false_flags need the band search, the reference watchdog and the frequency monitor in the logic, which are not in this branch yet, so the bench prints none of them. rj_ps and pn_1mhz_dbc wait for the phase-noise estimate. The planted circuit fault on a model row is not built.

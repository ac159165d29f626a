# Loop model

The loop model is the closed loop of doc/cosim.md with the behavioural analog top: the Verilog-A oscillator (model/dco_behavioural.va), the XSPICE dividers, detector and prescaler of model/behavioural/, and the RTL co-simulated through d_cosim. `model/model.py` runs it as the bench model (`signoff sim signoff/hasten.toml model --corner C`). At each corner it first measures the oscillator on the transistor analog top through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the Verilog-A oscillator to those figures, and then runs the model. Nothing is read from another bench's folder and nothing is cached, so the logic library and the oscillator model are built again in the run folder.

## Parameters

| Parameter | Source |
|---|---|
| Frequency of every band at fine 128 | band table of benches/loop.py (`table_frequencies`), 32 slots of 22 ns on the schematic analog top |
| Fine curve of the band nearest 800 MHz | the same code at fine 0, 64, 128, 192 and 255 in that band |
| Fine gain | line through the inner three fine codes, printed as kfine_model_mhz_per_lsb, beside the end-point gain kfine_mhz_per_lsb |
| Fine nonlinearity | largest departure of the five fine codes from their end-point line, in LSB (fine_nonlinearity_lsb) |
| Detector, dividers, prescaler | the behavioural stand-ins as they are (sense flop retimed 2 ns later, exact counters) |

We reuse the loop bench's slot length, because shorter slots leave too few edges in the slowest bands at ss. The band and fine tables take about 7 CPU minutes and the model run about 5.

The fine curve bows by about 10 LSB against its end-point line at tt, while the Verilog-A model is linear within a band. The model therefore takes its slope from the inner codes, which is where the loop works near 800 MHz. Every other band gets its measured mid-code frequency and the chosen band's relative fine range. The fine DAC's per-code DNL and the detector's window and latency are not measured by this bench yet, so the model's detector is ideal apart from the adc_bridge resolution set by the detector marker.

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

At ff the model's loop did not hold lock from the start of the modulation on, so the bench exited with an error and gave no transfer. We have not yet looked at whether lock came late or dropped under the modulation.

The bench takes about 12 to 13 CPU minutes a corner, a little above the 10 we aimed at, and the band table is half of it.

## Not built yet

cold_lock_us, relock_us, monitor_error_pct, flag_windows and false_flags need the band search, the reference watchdog and the frequency monitor in the logic, which are not in this branch yet, so the bench prints none of them. rj_ps and pn_1mhz_dbc wait for the phase-noise estimate. settle_error_pct in the loop bench and the planted circuit fault on a model row are not built.

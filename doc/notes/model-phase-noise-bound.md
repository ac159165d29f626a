# Model bench: the phase-noise run stopped by a wall-clock bound

## What failed

In the CI run of commit 8dafeb6 (`signoff run signoff/hasten.toml` in `.ci/run`, eight benches at a time on eight cores of a 2.0 GHz Xeon, about three times slower a thread than the hosts of the earlier recorded runs), the model bench failed at tt and ss with "model: no phase-noise estimate: .../phase_noise/isf.sp: ngspice ran past 900 s". It had run 36.6 and 37.0 minutes wall there. At ff it finished in 41.4 minutes wall. Every row that the bench feeds gave no value at tt and ss, although every figure before the estimate had printed.

The bench printed its CPU minutes by part in that run.

| Part | tt | ss | ff |
|---|---|---|---|
| Band and fine tables | 10.4 | 7.73 | 17.4 |
| Fine DAC sweep | 0.614 | 0.61 | 4.11 |
| Detector fit | 5.4 | 6.1 | 5.86 |
| Fine path lag | 2.09 | 1.7 | 2.88 |
| Model runs (20) | 13.7 | 13.6 | 12.5 |
| Phase noise | 10.9, stopped | 10.4, stopped | 12.9 |
| Bench | 43.4 | 40.4 | 55.9 |

## Cause

The estimate bounded each ngspice run by 900 wall seconds, the block fits by 600 to 1200 and the model's runs by 3600, so a pass depended on the host's speed and on what else ran beside the bench. The ISF transient is the longest single run of the bench, and it ran last and alone, after the model's runs. At tt it started 21 minutes into the bench and had not finished after 15 minutes.

## Fix

The project's runs in model/ have no wall-clock bound of their own. `spicerun.run` takes `timeout_s=None` for this and waits for ngspice without a deadline, while the other benches keep their bounds. The estimate's decks now go through `spicerun.run` as well, so their CPU time is kept by deck. Each transient still ends at its fixed stop time, ngspice stops a run whose time step collapses, and signoff's 60 minutes stops a hung bench. An error line, a crash or a killed run still fails the bench.

A cut of the ISF run to 12 full kicks and 4 half kicks, one full kick near each of the 12 bias points at which the ISF is resampled, was tried and not taken. It shortened the run from 246 to 178 ns (39,612 to 28,685 time points at tt) and moved no figure by more than 0.03 dB or 0.7 % of rj_ps, but it leaves fewer kicks than the 20 to 50 over a cycle that a ring's ISF is known to need on this kit, and the linearity check moved from 3.38 to -5.21 % at tt. The run keeps 20 full kicks and 5 half kicks.

Each line below ran `phase_noise.estimate` and `phase_noise.print_figures` from a scratch script (not committed) on the header and folded netlist of the CI run's folder at that corner, at that run's band and preset fine code (tt band 5, fine 152, ss band 1, fine 122, ff band 12, fine 88), with the jitter transfer of the same folder. Two of them ran at a time on this host, beside other work. These runs lacked the .spiceinit that signoff gives ngspice (ngbehavior=hsa among others), so at ff the search run found another operating point and the core ran at 798.2 MHz rather than the 800.9 MHz of the CI run. Both kick counts ran under the same conditions at each corner.

| Corner, kicks | isf_linearity_pct | pn_1mhz_dbc | rj_ps | kvco_mhz_per_v | ISF CPU minutes |
|---|---|---|---|---|---|
| tt, 20 and 5 | 3.38 | -96.59 | 2.778 | -100.06 | 5.31 |
| tt, 12 and 4 | -5.21 | -96.59 | 2.777 | -100.06 | 3.72 |
| ss, 20 and 5 | 2.91 | -95.00 | 3.384 | -132.69 | 6.34 |
| ss, 12 and 4 | -3.18 | -94.99 | 3.388 | -132.71 | 3.64 |
| ff, 20 and 5 | -8.33 | -100.90 | 1.628 | -80.04 | 6.62 |
| ff, 12 and 4 | -6.09 | -100.93 | 1.617 | -80.04 | 4.79 |

Twelve kicks with three half kicks gave -96.57 dBc/Hz and 2.781 ps at tt and -95.02 dBc/Hz and 3.378 ps at ss.

The model bench now starts the estimate as soon as it has chosen the band and preset fine code, beside its own runs, and prints its figures at the end as before. The estimate needs the jitter transfer only for rj_ps, which the transfer run has written by then. Its CPU time is the sum of its own decks' times (`phase_noise.deck_cpu_seconds`), since the children's total no longer tells it apart.

## What it gave

`MODEL_JOBS=1 taskset -c 6,7 signoff sim signoff/hasten.toml model --corner C --out build/sim-modelhelper-C`, on the working tree of 8dafeb6 with these changes and the 12-kick ISF run and other uncommitted changes to benches/loop.py and benches/loopdeck.py, ran on two of this host's eight cores while other work used the rest. Every line that it printed before the estimate is the same as in the CI run at that corner, bandwidth_mhz, cold_lock_us, relock_us, monitor_error_pct, flag_windows and false_flags among them.

| | tt | ss | ff |
|---|---|---|---|
| isf_linearity_pct | -5.17 | -3.05 | 1.09 |
| pn_1mhz_dbc | -96.59 | -94.99 | -100.87 |
| rj_ps | 2.777 | 3.386 | 1.628 |
| Phase noise (CPU minutes) | 7.39 | 7.53 | 6.56 |
| Bench (CPU minutes) | 38.7 | 35.0 | 44.5 |
| Bench (minutes wall) | 24.3 | 22.6 | 28.1 |

The CI run had stopped at 43.4 and 40.4 CPU minutes and 36.6 and 37.0 minutes wall at tt and ss, and finished at ff in 55.9 CPU minutes and 41.4 minutes wall. There, with 20 kicks, it gave isf_linearity_pct = -5.54, pn_1mhz_dbc = -101.01 and rj_ps = 1.607 at ff, 0.14 dB and 1.3 % from the figures above. Beside the model's runs the estimate took 7.39 CPU minutes at tt, against 4.14 in the scratch run at tt, so the time points are the steadier measure of its cost. With the 20 kicks that the bench keeps, the ISF run holds about 38 % more time points than in these runs.

The bench is still above the 25 CPU minutes a corner that it aims at on this host. The tables, the fine DAC sweep, the detector fit and the fine path lag are 17.7 of the 38.7 at tt and 25.5 of the 44.5 at ff, and the bench of benches/loop.py shares them with the same results, so they were left as they are. The model's runs are another 13.2 at tt and were not changed.

# Model bench: CPU time by part

## What failed

The model bench took 27.7, 26.5 and 32.7 CPU minutes at tt, ss and ff in the clean-clone run of commit 657d992, against the 10 a corner it aims at. The bank fault reran the whole bench at every corner for one row at ff, another 68.6 CPU minutes, so the whole sign-off could not finish in 120 minutes on two cores.

## Cause

The bench now prints the CPU minutes of each part (cpu_minutes_PART). ngspice runs on parallel threads can't be told apart by RUSAGE_CHILDREN, so `spicerun.run` reaps each run with wait4 and keeps its own CPU time. One run at tt, `MODEL_JOBS=2 signoff sim signoff/hasten.toml model --corner tt --out build/runs/model_tt_before` on commit a74204b with the timing of commit 48c75cf added (schematic blocks, RTL co-simulated), gave the first column below. The band and fine tables of benches/loop.py take nearly half, the estimate's ISF transient on transistors most of the phase noise, and the relocks most of the model runs.

| Part | Before | After |
|---|---|---|
| Band and fine tables | 11.8 | 8.16 |
| Fine DAC sweep | 0.22 | 0.17 |
| Detector fit | 1.03 | 0.92 |
| Logic and oscillator build | 0.18 | 0.19 |
| transfer (1 run) | 0.87 | 0.83 |
| cold (3 runs) | 0.44 | 0.39 |
| monitor (3 runs) | 0.83 | 0.73 |
| relock (9 runs) | 3.48 | 2.73 |
| flag (2 runs) | 0.94 | 0.80 |
| quiet (2 runs) | 1.97 | 1.73 |
| Phase noise | 4.19 | 4.49 |
| Bench | 26.0 | 21.1 |

The after column comes from `MODEL_JOBS=1 signoff sim signoff/hasten.toml model --corner tt --out build/runs/model_tt_after` at commit c2c36e3. The tables, the fits and the phase noise ran the same decks in both, so their change (11.8 against 8.16 for the tables) is the load of the shared machine, which moves any CPU time here by about a third. The time points of the runs are the steadier measure.

## Fix

The runs that hold the 800 MHz output still now take steps of up to 2 ns rather than 1 ns. In relock_12_16 at tt, 44 of the 89 time points of a cycle in lock sit within 50 ps of the rising reference edge, where the ramp of the reference and the breakpoints of the detector marker set them, and most of the rest follow its falling edge and the retimed sign, so the longest step bounds only the quiet part of each cycle. At 2 ns each 5 ns half period of fmon at 800 MHz still holds two or more points. The time points of those runs fell from 4,482,988 to 3,959,423 (12 %), and their CPU time from 7.65 to 6.37 minutes. The transfer run keeps its 25 ps steps.

Every figure that the bench printed at tt is the same to the last digit after the change: the tables, the fits, the transfer table and bandwidth_mhz = 2.505, every cold start (11.20, 10.28 and 11.70 us, cold_lock_us = 11.7), every monitor window, all 144 relock times and the held integrators (relock_us = 1.47), every window of the stuck-oscillator runs (flag_windows = 1, false_flags = 0), and the phase-noise estimate (pn_1mhz_dbc = -98.46, rj_ps = 2.002, isf_linearity_pct = 1.65). Before the bench was run, single decks of the before run were rerun with only the longest step changed. relock_12_16 gave the same 16 relock times and held integrators at 1, 2 and 4 ns (233,046, 199,273 and 184,495 points), monitor_12 the same windows at 1, 2 and 4 ns, and cold_12, flag_up and quiet_up the same figures at 2 ns. We took 2 ns rather than 4 ns, which would leave fmon at 800 MHz a single point in some half periods for 7 % fewer points.

## Tried and not taken

| Change | Result at tt | Why not taken |
|---|---|---|
| Detector fit with steps of up to 20 ps, not 5 ps | 17.6 CPU s against 53.8, decision point -27.76 ps against -22.80 | moves the fitted detector by 5 ps |
| Detector fit with a 5 ns cycle, not 10 ns | 35.2 CPU s against 53.8, the same decision point, window and latency; at ff, on the kit and netlist of the coldstart run there, -18.88 ps and 1.356 ns against -15.21 ps and 1.224 ns | moves the fitted detector at ff |
| ISF at 100 steps a DCO cycle, not 200 | 1.79 CPU minutes against 4.19, pn_1mhz_dbc -98.48 against -98.46, rj_ps 1.998 against 2.002, isf_linearity_pct -5.19 against 1.65 | the half-charge kicks depart three times further from the ISF, halfway to the 10 % that voids the estimate |

Each of these reran a deck of the before run with the one change and read it with the bench's own functions (`fit.detector_readings` and `fit.detector_window`, `phase_noise.estimate` and `phase_noise.print_figures`).

The tables belong to benches/loop.py, which the transistor loop shares. The bench is still about twice the 10 CPU minutes it aims at, and its tables are the part that would bring it there.

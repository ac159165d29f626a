# Band tables measured whole where the runs read a third of them

## What failed

The loop, model and cold-start benches each measured all 32 bands at fine 128 on the transistor
analog top before their first run. In the clean-clone CI run of 7db540b these tables took 14.9,
12.5 and 19.4 CPU minutes in the loop bench at tt, ss and ff, 14.9, 13.4 and 17.3 in the model bench
and 10.2, 8.3 and 10.6 in the cold-start bench, and the bank fault ran the cold-start bench again
at every corner. The runs read far fewer bands. In that run's waveforms the cold starts at tt read
bands 0, 4 to 6, 8 to 10, 12 to 14 and 16, and the model bench's runs 18 bands in all, six of them
only through the logic's band search while the bank was held at the preset band. A loop from
preset codes reads band 0 in reset and its own band.

## Cause

Known-here rules out a shared table: benches share no results and none writes a cache. Each bench
therefore has to measure what it uses, but nothing tied what it measured to what its runs read.

## Fix

`band_table.BandTable` measures bands as they are asked for. The band nearest a target is found by
bisection on the band code, about five bands, since the bands fall in frequency as the code rises.
Where the measured bands don't fall, the whole table is measured and the nearest band taken from
it. The model and cold-start benches record the band bus in every run, and `model.run_measured`
measures each band that a run read but no table held, and runs those runs again, for up to four
rounds. A run with the bank held reads only that band. The loop bench measures the bisection's
bands, band 0 and the neighbours of its band, and its model passes fail when they read any other.
Rows of unmeasured bands get a period interpolated between measured bands, and the Verilog-A model
reads them only while a band change sweeps its soft code across them.

Runs of `signoff sim signoff/hasten.toml BENCH --corner tt` on the code of commit 05de700, each
alone on the machine or beside one loop bench (schematic, and the model fitted to it):

| bench at tt | bands measured | tables (CPU min) | bench (CPU min) | figures against 7db540b |
|---|---|---|---|---|
| coldstart | 12 in 7 tables, one cold start run again | 4.86 | 7.87 | the same, cold starts 10.42, 10.40 and 11.50 us |
| model | 12 in 6 tables, no run again | 4.07 | 18.0 | the same, every figure and run line |
| loop | 7 in 6 tables | 3.92 | 36.6 | the same, every printed figure; no model pass read another band |

The cold-start bench on a copy with tests/faults/cap_bank_bit4_gate_tied.patch at ff measured 6
bands and printed cold_lock_us = 23.88 as a lower bound (no lock at N = 12 and 14), as the whole
table had given, so the fault is still caught. It took 9.86 CPU minutes.

The clean-clone CI run of 05de700 failed in its fault stage. Under the bank fault, the bisection
at tt and ss measured only bands 16 to 31, which then repeat bands 0 to 15. A line through their
periods, extended down to band 0, gave a negative period, and the cold-start bench stopped with
"band 0 extrapolates to no positive period" before its runs. A bench that stops gives no value, so
the fault was not counted as caught, although ff printed cold_lock_us = 23.88 as a lower bound. The
rows beyond the measured bands now take the slow estimate's step (about 9.5 % of period a band)
from the nearest measured band, which stays positive. The figures of the next clean-clone run are
in the README.

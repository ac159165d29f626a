# Band tables on one deck at niceness 10 ran past their bound

## What failed

Commit 2271b8c split the band table of the loop, model and cold-start benches into four decks that
run at once (`loop.table_parts`), ran the block fits beside the tables or the transistor loop, and
gave the model and cold-start benches a niceness of 10. Its clean-clone CI run was green (SIGNOFF
OPEN, exit 0): 81 minutes wall and 489.1 CPU minutes, with the fault stage at 800 s against about
1500 s in the run before (5644 s in all, less the spec stage and pytest), and the spec stage as
long as before (3894 s). The tables of the loop bench took 13.4 to 18.1 CPU minutes against 8 to
11.7 in earlier runs, and the model bench 31.4 to 38 CPU minutes against 23.9 to 28.1: on eight
cores that the other benches already filled, the extra decks slowed every run.

Commit bc54367 therefore kept one deck for the band table of the loop and model benches and four
for the cold-start bench alone. Its clean-clone CI run ended in ERROR on spec after 4067 s. The
model bench at ff stopped with "table_bands_part0.sp: ngspice ran past 1200 s". The whole band
table sat in one deck, at niceness 10, beside the three loop benches, and it took longer than the
1200 s wall-clock bound that `spicerun.run` holds each table deck to. Every model row at ff gave no
value.

## Cause

The bound was set for a deck run at full priority. At niceness 10, on a machine where every core is
busy, a deck gets about a tenth of a core until the loop benches leave one free, so its wall time is
not bounded by its work. In 2271b8c the same bench's four decks each held a quarter of the runs and
ended within about 12 minutes at ff.

## Fix

The code of 2271b8c was restored: four decks for the band table in every bench. The table decks now
take a bound of TABLE_HANG_S = 3600 s. Each deck runs a fixed set of transients and ends, so the
bound only stops a hung ngspice. The niceness of the model and cold-start benches was removed. The
spec stage of 2271b8c took as long as the run before without it (3894 s against 3884 s), so it gave
the loop nothing that could be measured. At that priority every other wall-clock bound of those
benches is open to the same failure: in the 2271b8c run, fit_dac at ff took 7.8 minutes against
its 600 s bound. This code, with the bound and without the niceness, had green clean-clone runs
on 2026-12-24 at e889cfa (73 minutes wall, 369.1 CPU minutes, spec stage 3580 s) and at 3ee2760
(101 minutes wall, 445.5 CPU minutes, spec stage 4905 s), with the same figures (their benches
differ only in how the loop bench splits its printed CPU time). The second run's benches took about a fifth more CPU time for the same work, so on this
machine the wall time of one code varies by more than the niceness could have shown.

# Relock from the first cycles of TRACK

## What failed

A reference dropout of 2 us in the first cycles of TRACK relocked in up to 102 reference cycles after the return, against the specification's 2 us (100 cycles). The case r22_dropout_track_entry of the logic bench showed it (`python3 tests/test_logic.py bench`, Verilator 5.046, behavioural loop at 9 ps per LSB). It starts from preset fine 124 with the target at 128.3, so TRACK is entered with I at 129.4, about 1 LSB above the target, and about 15 cycles later a run of 16 steps the loop back a gear. The dropout starts 1, 4, 7 and 10 cycles after TRACK entry, and the reference returns at four phases of the divided clock.

| Dropout after TRACK entry (cycles) | Cycles from the return to LOCK at four return phases |
|---|---|
| 1 | 85, 66, 101, 61 |
| 4 | 59, 102, 63, 59 |
| 7 | 59, 67, 64, 59 |
| 10 | 61, 63, 65, 59 |

From preset fine 127, where TRACK is entered near the target, the same dropouts at 1, 8, 16 and 28 cycles relock in 59 to 96 cycles (case r22_dropout_track, which passes).

## Cause

A return in TRACK starts the relock ladder with I kept as it is. The ladder holds I until the first sign change and then moves it by Ki = 1/16 LSB a cycle, so an I that is still 1 LSB off needs about 16 cycles of one-sided signs to come back. The ladder itself reaches TRACK again in about 24 cycles, and the first lock window after it holds a run of 12 or more while I catches up, so lock waits for the second window, about 35 cycles later. On the two slow phases that puts LOCK 1 and 2 cycles past the limit.

A trace of the run that took 102 cycles (dropout 4 cycles after entry, second return phase), made with a copy of the testbench that prints I every cycle, shows a second, smaller part. ref_back arrives 3 cycles after the return, and those cycles are still TRACK, so I integrates the signs of the phase that the dropout left. There I rose from 129.000 to 129.188 before the ladder froze it, a further 3/16 LSB off the target.

## Attempts

Each attempt was run with the whole logic bench (`+case=all`) and with `+case=relock_sweep` at band 16, 31 and 0, on the loop testbench built by Verilator 5.046 from the changed RTL (behavioural loop, not the schematic). The cycles count from the return to LOCK. The other relock cases (r5_relock_loop, r5_relock_clamp, r16_relock_outer_band, s2_ref_stop, s3_relock_held_ends, r20_ref_gap_lock, r32_relock_held_near_ends, r19_recentre_bound, r4_loss, r18_track_drift) gave the same figures as before in all three attempts, and so did the three sweeps.

| Attempt | Change | r22_dropout_track_entry | r22_dropout_track | Whole bench | Kept |
|---|---|---|---|---|---|
| before | | 59 to 102, 2 of 16 over 100 | 59 to 96 | 43 of 44 pass, lock_glitches 0 | |
| 1 | a return in TRACK restores I to its value at the start of the run in progress, as a loss from LOCK does | 60 to 89, none over | 59 to 97 | 44 of 44 pass, lock_glitches 0 | yes |
| 2 | a return in TRACK starts the ladder with I running from the first cycle (not frozen), I kept | 59 to 102, 1 over | 59 to 100 | 43 of 44 pass, lock_glitches 0 | no |
| 3 | attempts 1 and 2 together | 60 to 97, none over | 58 to 66 | 44 of 44 pass, lock_glitches 0 | no |

The four rows of r22_dropout_track_entry at the four return phases were as follows.

| Dropout after TRACK entry (cycles) | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| 1 | 85, 66, 101, 61 | 63, 65, 89, 84 | 85, 102, 67, 59 | 84, 67, 87, 82 |
| 4 | 59, 102, 63, 59 | 60, 66, 87, 80 | 95, 68, 64, 59 | 97, 65, 88, 81 |
| 7 | 59, 67, 64, 59 | 60, 63, 89, 83 | 60, 65, 64, 59 | 60, 63, 90, 81 |
| 10 | 61, 63, 65, 59 | 61, 63, 88, 84 | 61, 63, 65, 59 | 61, 63, 89, 82 |

The relock sweep gave worst cases of 116, 115 and 114 cycles with 1, 1 and 2 of 1216 runs over 100 at band 16, 31 and 0 in every attempt, as before, since it relocks from LOCK. r33_dropout_acquire moved by at most 0.08 us in its runs where the last shift comes before the return, with the same worst of 15.26 us.

## Fix

Attempt 1 is kept. A reference that returns in TRACK now returns I to its value at the start of the run in progress, which is what a loss or a return in LOCK already did, so the relock from TRACK and from LOCK follow one rule. The change is one term of restore_integrator in rtl/hasten_seq.sv. In the traced run it starts the ladder from 129.000 instead of 129.188, and this case's worst falls to 89 cycles. It does not make I catch up faster. At the third and fourth return phases LOCK now waits for the second lock window at every dropout point (80 to 89 cycles, against 59 to 65 before), so this case is slower on average and 11 cycles inside the limit at worst. Those runs were not traced, so why a restored I misses the first window there is not known.

The loop model at tt (`MODEL_JOBS=1 signoff sim signoff/hasten.toml model --corner tt`, schematic blocks, 19.5 CPU minutes) gave relock_us = 1.47 and cold_lock_us = 11.7 on the kept change, as before it. Its relocks are 2 us dropouts of a locked loop, whose return in LOCK already restored I, so they do not exercise the changed rule. The transistor loop was not run on it.

Attempt 3 brings r22_dropout_track down to 66 cycles, but its worst on r22_dropout_track_entry is 97, it adds a second rule to the relock, and an integrator that runs at Kp = 128 from the return is what R5 froze to stop the wind-up. Attempt 2 alone does not pass.

## Status

Closed. r22_dropout_track_entry is an ordinary passing case of the logic bench (`python3 tests/test_logic.py bench`). The catch-up of I by Ki = 1/16 in the ladder is unchanged and still sets the 80 to 89 cycles of the slow return phases.

# Relock from the first cycles of TRACK

## What failed

A reference dropout of 2 us in the first cycles of TRACK relocked in up to 102 reference cycles after the return, against the specification's 2 us (100 cycles). The case r22_dropout_track_entry of the logic bench shows it (`python3 tests/test_logic.py bench`, Verilator 5.046, behavioural loop at 9 ps per LSB). It starts from preset fine 124 with the target at 128.3, so TRACK is entered with I at 129.4, about 1 LSB above the target, and about 15 cycles later a run of 16 steps the loop back a gear. The dropout starts 1, 4, 7 and 10 cycles after TRACK entry, and the reference returns at four phases of the divided clock.

| Dropout after TRACK entry (cycles) | Cycles from the return to LOCK at four return phases |
|---|---|
| 1 | 85, 66, 101, 61 |
| 4 | 59, 102, 63, 59 |
| 7 | 59, 67, 64, 59 |
| 10 | 61, 63, 65, 59 |

From preset fine 127, where TRACK is entered near the target, the same dropouts at 1, 8, 16 and 28 cycles relock in 59 to 96 cycles (case r22_dropout_track, which passes).

## Cause

A return in TRACK starts the relock ladder with I kept as it is. The ladder holds I until the first sign change and then moves it by Ki = 1/16 LSB a cycle, so an I that is still 1 LSB off needs about 16 cycles of one-sided signs to come back. The ladder itself reaches TRACK again in about 24 cycles, and the first lock window after it holds a run of 12 or more while I catches up, so lock waits for the second window, about 35 cycles later. On the two slow phases that puts LOCK 1 and 2 cycles past the limit.

## Status

Open, and kept in the bench as a listed miss. A relock from TRACK that lets I run from the start, or one that returns I to its value before the last run as a loss from LOCK does, would likely remove it, but both change the relock rule in the loop filter, and neither was tried here.

# Relock that integrated its pull-in

## What failed

The loop model at tt missed the relock row after the bank-settled band tables and the clean lock rules came together: `signoff sim signoff/hasten.toml model --corner tt` gave relock_us = 2.07 against 2, in two of its 144 relocks (N = 14 and 16, integrator held near 16.8 to 17.0, return phases 9 and 8 of 16). Every other relock took 1.11 to 1.47 us. The same bench on either change alone had given 1.47 us, so the slow cases came from the held integrator landing at a new sub-LSB position.

## Cause

The relock ladder froze I only until the first sign change. After it, I took Ki = 1/16 LSB a cycle while Kp halved from 16 down, and the signs of that stage follow the phase error that the ladder is pulling in, not a frequency error. In the slow case at N = 16 the return left a run of 14 signs of one polarity and the pull-in that followed had more signs of the other, so I wound from 16.81 to 17.25 by the time TRACK was entered. Bracketing then held codes 17 and 18 against a target near 16.85, the first lock window held a run of 12 while I came back, and lock waited for the second window, 30 cycles later.

## Fix

A relock from LOCK now holds I through its whole ladder, since its held code is already on frequency. A relock from TRACK keeps the old rule (I frozen to the first change, then held only while floor(I) + Kp or floor(I) - Kp is out of range), because I may still be settling there. A return in ACQUIRE during a held ladder starts it again still held.

| Rule | r22_dropout_track | r22_dropout_track_entry | Relock sweep, band 16 | Band 31 | Band 0 |
|---|---|---|---|---|---|
| I integrated after the first change | 97 | 89 | 116, 1 over 100 | 115, 1 over | 114, 2 over |
| every relock holds I through the ladder | 102 (miss) | 104 (miss) | | | |
| a relock from LOCK holds I through the ladder (kept) | 97 | 89 | 90, none over | 103, 1 over | 95, none over |

Worst cycles from the return or step to LOCK, from `python3 tests/test_logic.py bench` and `+case=relock_sweep` of the loop testbench (Verilator, behavioural loop, 9 ps per LSB, band step 122 LSB, 1216 runs a sweep). The kept rule also gives 89 to 96 cycles at 8.75, 10 and 4.5 ps per LSB and at band steps of 78 and 173 LSB, with no run over 100. The bench's other figures stay within a few cycles (r5_relock_clamp 87, s3_relock_held_ends 74, r32_relock_held_near_ends 74, r16_relock_outer_band 99), and lock_glitches stays 0.

The loop model on the kept rule (`signoff sim signoff/hasten.toml model --corner C`, schematic blocks,
RTL co-simulated) gave relock_us = 1.51 at tt (2.07 before) and 1.45 at ss (1.99 in the clean-clone
run of 657d992), with cold_lock_us 11.5 and 11.58 and every other model row met at both corners.

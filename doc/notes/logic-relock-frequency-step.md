# Relock after a frequency step

## What failed

A step of the target frequency in LOCK took thousands of cycles to relock and often went through the band search. The loop locks at fine 128.354 on band 16 of the behavioural loop, the target code then moves by 1 to 24 LSB of either sign (0.03 to 0.7 % of f at 6.8 ps per LSB), and the time runs from the fall of lock to its rise. On the RTL of e90ac65, `+case=r37_step_relock` of the loop testbench of 31607e5 gave 82 to 3145 cycles at 5.0, 6.8 and 9.0 ps per LSB (a step of 1 LSB down never dropped lock), with 34 of the 144 steps through the band search, and `+case=r37_step_large` (1.2 % of either sign) went through the band search in all six steps, two of them not back in LOCK within 4000 cycles. A step of 1 LSB at 6.8 ps per LSB took 3110 cycles.

## Cause

Every loss from LOCK held I through the whole relock ladder, a rule made for a returning reference, whose held code is on frequency. After a step the held code is off frequency. As Kp halves, the proportional step falls below the frequency error, each run then lasts until the phase slips through the detector's false point, every such change halves Kp again, and the ladder reaches TRACK still off. There the loop loses lock again, steps back a gear and slews at 1/8 LSB a cycle until the 2560-cycle acquisition timeout sends it through the band search.

## Attempts

The step figures below are the worst cycles from the loss to LOCK and the band searches over all 150 steps, from `+case=r37_step_relock` and `+case=r37_step_large` of the loop testbench of 31607e5 (Verilator 5.046, behavioural loop) on each variant of its RTL. The phase-jump figures are those of r5_relock_clamp and r16_relock_outer_band in the same testbench, whose limit is 100 cycles.

| Rule after a loss by a run or a frequency fault | Steps of 1 to 24 LSB | Steps of 1.2 % | Phase jumps |
|---|---|---|---|
| I held through the ladder (e90ac65) | 82 to 3145, 34 band searches | 6 band searches | 87 and 99 |
| 1. relock ladder, I running after the first change | 79 to 473, none | 480 to 828, and 3096 with a band search at 5.0 ps per LSB (48 LSB up) | 86 and 99 |
| 2. preset ladder from the held codes (Kp 32, Ki 2) | up to 113, none | up to 149, none | 201 and 196, 61 of 64 jumps over 100 |
| relock ladder with Ki halving alongside Kp from 8 | up to 141, none | up to 141, none | 127 and 2256 |
| 3. as 1, then the preset ladder on a run of 16 after the first change (kept) | 79 to 141, none | 110 to 162, none | 86 and 99 |

Rule 1 is bounded by the ladder's Ki of 1/16, which needs 16 cycles an LSB, so 48 LSB take at least 768 cycles and the step at 5.0 ps per LSB ran into the timeout. Rule 2 pulls a 10 ns phase jump in at 32 LSB a cycle, about 35 cycles, while I winds 2 LSB a cycle on the same signs, and the loop then has to settle that back. Pairing Ki with Kp on the relock ladder winds I in the same way.

Rule 3 keeps the relock ladder and its fast pull-in, and only a relock that still sees a run of 16 after its first change enters the preset ladder, from the codes it has. Such a run means that the frequency error exceeds Kp. Without a guard this also fired on band 31 and 0, where the clamped side's runs are long for want of step, and `+case=relock_sweep +band=31 +level=250` rose from 149 to 191 cycles (161 at 245, 154 and 155 at 10 and 5 on band 0). The kept rule takes the run only while floor(I) + Kp and floor(I) - Kp are both in range, which gives back 149, 107, 103 and 131 at those held codes (149, 107, 103 and 132 on e90ac65).

## Fix

A reference that returns in LOCK still holds I through its ladder. A loss by a run of 16 or by freq_fault starts the same ladder (Kp 128, Ki 1/16) with I returned to the start of the losing run and frozen to the first change, then running. A run of 16 after that change, with both floor(I) +- Kp in range, starts the preset ladder (Kp 32, Ki 2, I running) from the band and I at that edge, and a reference that returns during it restarts the preset ladder. `python3 tests/test_logic.py bench` on 31607e5 gave step_relock_worst_cycles = 162 and step_band_searches = 0, with every case passing (cases = 47).

## Margins and what is left open

Phase steps now relock under rule 1, as before the held ladder of c1895c1. `+case=relock_sweep` on 31607e5 gave 116 cycles with one run of 1216 over 100 on band 16, 115 with one on band 31 and 114 with two on band 0 (90, 103 and 95 on e90ac65). On band 0 with I near 15, outside the cases of r16_relock_outer_band, the worst rose from 98 to 121 cycles, with 2 of 64 runs over 100. No case of the specification covers a phase jump without a dropout, and the relock after a dropout keeps the held ladder (s3_relock_held_ends 74, r32_relock_held_near_ends 74, r20_ref_gap_lock 63 cycles, unchanged).

Holding I through the ladder after every loss, with the preset ladder on a run of 16 after the first change, gave step_relock_worst_cycles = 157 with no band search, and relock sweeps of 90, 103 and 95 cycles (same runs, RTL variant). It is not taken, because after a loss by a run or a fault the held code is the one that is off frequency.

The loop model (`signoff sim signoff/hasten.toml model`) was not run on 31607e5. Its relock row times a returning reference, whose rule is unchanged.

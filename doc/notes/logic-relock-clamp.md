# Relock with the fine code clamped

## What failed

A relock took up to 1041 reference cycles (20.8 us) when the held fine code was near an end of its range, against the specification's 2 us (100 cycles). The case r5_relock_clamp of the loop testbench showed it (`python3 -m pytest -q tests/test_logic.py`, Verilator, behavioural loop at 9 ps per LSB with a band step of 122 LSB). The loop locks from preset codes with I near 240, 250, 15 or 5, the divided clock then jumps 7, 8, 9 or 9.9 ns early or late, and the relock is entered through the loss path (16 equal signs in LOCK). The time is counted from the jump to lock asserted again, so it includes the run of 16 that detects the loss.

| Held I | Jump | Before (7, 8, 9, 9.9 ns) | After (7, 8, 9, 9.9 ns) |
|---|---|---|---|
| 240 | early | 295, 268, 278, 317 | 72, 73, 75, 76 |
| 240 | late | 83, 86, 87, 111 | 69, 72, 71, 73 |
| 250 | early | 1041, 750, 668, 674 | 75, 76, 77, 80 |
| 250 | late | 646, 653, 283, 313 | 79, 83, 79, 82 |
| 15 | early | 81, 83, 85, 88 | 75, 77, 76, 77 |
| 15 | late | 210, 178, 159, 200 | 68, 70, 71, 72 |
| 5 | early | 293, 162, 170, 157 | 78, 82, 78, 74 |
| 5 | late | 305, 333, 349, 369 | 71, 74, 77, 79 |

## Cause

There are three causes, and the loop needs all three removed.

The pull-in step is clamped. At I = 240 the relock asks for 240 + 128 and gets 255, a step of 15 LSB (135 ps a cycle), so 10 ns takes 74 cycles. At I = 250 it is 5 LSB and about 220 cycles. I is frozen until the first sign change, so nothing speeds this up.

The halving that follows winds I up. After the first change the clamped side still has a short step, so its runs last 4 to 10 cycles at I = 240 or 15 while the other side's last one or two. With Ki = 1/16 on every cycle, I ends 0.4 to 0.8 LSB off towards the clamped end.

The loss run winds I up as well. The 16 equal signs that detect the loss are integrated in LOCK, which moves I by 1 LSB in the direction of the phase step. Together with the halving this puts I 0.8 to 1.4 LSB off the target at the entry to TRACK. The two bracketing codes then sit on one side of the target for several cycles, the phase walks 55 to 75 ps away, and a second run of 16 starts another relock from the wound-up I. In the run at I = 240 with a jump of 9.9 ns early, TRACK was entered five times (I between 240.9 and 241.7 against a target of 240.35) before lock held at cycle 317. The same mechanism made two of the eight mid-range steps of the case r5_relock_loop take 100 and 101 cycles instead of about 70.

## Fix

The relock rules of the loop filter were changed in three ways, as described under the loop filter in the logic document.

- A loss from LOCK returns I to its value at the start of the losing run. A loss from TRACK keeps I, because after a cold start I may still be settling there.
- While Kp is 64 or more and floor(I) + Kp*s would clamp, the band is set one code towards the clamped end and the fine code to floor(I), so the band step of about 120 LSB replaces the proportional step. I is never adjusted for the band step, so it stays a fine code of the held band.
- After the first sign change I is held while floor(I) + Kp or floor(I) - Kp is out of range.

With all three rules the worst case is 83 cycles, and r5_relock_loop falls from 101 to 71 cycles. The other cases still pass. Cold starts and preset starts that lose lock once in TRACK now relock under the same rules, so r1_capture_range locks by cycle 254 instead of 352, r1_cold_start by cycle 172 instead of 174, and two TIE sweep positions lock one cycle later with the same TIE.

To check that each part is needed, the case was run again on RTL variants that each change one part. The worst case was then as follows.

| Variant | Worst case (cycles) |
|---|---|
| no band step | 348 |
| band step only until the first sign change | 130 |
| band step at Kp = 128 only | 105 |
| band step down to Kp = 32 | 119 |
| no restore of I | 122 |
| I not held while floor(I) +- Kp is out of range | 117 |
| restore of I on every loss | 83, but r1_capture_range fails in 18 of 48 starts |

At Kp = 32 the band step is about four times the proportional step, and its overshoot costs more than it saves.

## Margins and what is left open

`+case=relock_sweep` of the loop testbench relocks from held codes 5 to 253 with four sub-LSB positions and 16 steps across a period (1216 runs). It is used here at band steps of 78, 122 and 173 LSB (3.5 %, 5.5 % and 7.8 % of f) and at 8.75, 9 and 10 ps per LSB. For held codes 5 to 250 the worst case is 85 to 99 cycles, apart from 0 to 4 runs of 1152 a sweep at 102 to 108 cycles. In the one traced (I near 60) the first lock window held a run of 13 after TRACK was entered with I 0.8 LSB off, and LOCK waited for the second window. With the old rules 697 of the 1216 runs took over 100 cycles, with some at every held code. The following cases remain open.

- At a held code within 2 LSB of an end (253) the clamped side's step of 1 or 2 LSB still makes the halving slow, with a worst case of 130 to 164 cycles and 28 to 51 of the 64 runs over 100.
- At band 31 with I near 255, or band 0 with I near 0, there is no adjacent band. At band 31 the worst case is 152 cycles at I = 240, 371 at 250 and 1222 at 253, and at band 0 it is 144 at I = 15 and 306 at 5. The band search, when it is built, should not end on an end band with the code near that end.
- The count includes the run of 16 that detects the loss. A relock after a dropout starts from ref_lost instead, and the case s3_relock_held_ends times it from the returning reference with I held at 239 and 16 (58 to 70 cycles).

The logic now keeps I at least 16 LSB inside the fine range: when a lock window passes in TRACK, and in LOCK, an integrator nearer an end steps the band towards that end and starts again from fine = 128 (doc/logic.md). A relock therefore no longer starts from a held code within 16 LSB of an end, except on band 0 and 31, and r5_relock_clamp now holds I at 239.4, 230.4, 16.6 and 25.6, reached by locking 4 LSB further in and letting the target drift out. Its worst relock is 86 cycles, and the relock sweep over held codes 17 to 238 gave a worst of 116 cycles with one run of 1216 over 100 (`+case=relock_sweep`, 9 ps per LSB, band step 122 LSB). The cases at band 0 and 31 stayed open.

## Band 0 and 31

The cases at band 0 and 31 were left open at first, and the logic bench kept them as the listed miss r16_relock_outer_band. It holds I at 240.35 on band 31 and at 15.65 on band 0 and steps the phase at 16 points across a period. The relock took 79 to 154 cycles on band 31 and 73 to 146 on band 0, with 6 of the 16 steps over 100 at each (`python3 tests/test_logic.py bench`). `+case=relock_sweep +band=31 +level=N` (and +band=0) gave a worst of 154 cycles at 240 and 376 at 250, and 149 at 15 and 313 at 5. At 253, 10 of the 64 preset starts never locked in the first place, and the other 54 relocked in up to 1227 cycles (read from a copy of the testbench that prints every run). At 2 on band 0 no preset start locked.

The cause is the one above without its cure. The relock's proportional step towards the outer end clamps at 255 (or 0), and there is no slower band beyond 31 (or faster band below 0) to take it. The phase is then pulled in by the 255 - floor(I) LSB that are left, 15 LSB (135 ps a cycle) at 240 and 2 LSB at 253, and the same short step slows every halving that follows, since each overshoot from the other side is recovered at that rate. Re-centring can't help, because it has no band to go to either.

A first variant was tried on a copy of the logic. Until the first sign change, a relock on band 31 or 0 whose step would clamp took the other side's step instead, so the divided clock slipped a cycle through the detector's false point rather than creeping back. The worst cases fell to 101 cycles at 240 and 172 at 250 on band 31 and to 130 at 15 and 150 at 5 on band 0, with 5, 60, 1 and 52 of 64 runs still over 100. The halvings after the first change stay slow, so the variant does not meet the limit and was not kept.

The variant lost most of its gain at the false point. The sign changes there although the phase has not crossed the target, and the variant took that change as the first one, so Kp halved, I began to integrate and the pull-in went on at half the step. Two more attempts in rtl/hasten_dlf.sv treat that change as what it is. While I is still frozen, a relock on band 31 (or 0) whose step would clamp at the outer end steps the other way instead, and the sign change that ends such a run leaves Kp at 128 and I frozen. The pull-in then goes on from the far side of the period at the full step, and the ladder starts at the real crossing of the target.

| Attempt | Slip step, and when | Band 31, I 240.35 | Band 0, I 15.65 | Sweep on band 31 | Sweep on band 0 | Kept |
|---|---|---|---|---|---|---|
| none | | 79 to 154, 6 over 100 | 73 to 146, 6 over 100 | 144, 66 over 100 | 137, 67 over 100 | |
| 1 | floor(I) - Kp (or + Kp), whenever the step clamps | 86 to 100 | 73 to 101, 1 over 100 | 115, 1 over 100 | 114, 2 over 100 | no |
| 2 | the other end of the fine range, only where less than half of Kp is left | 79 to 94 | 73 to 99 | 115, 1 over 100 | 114, 2 over 100 | yes |

The columns for I 240.35 and 15.65 are the 16 return phases of r16_relock_outer_band (`python3 tests/test_logic.py bench`, cycles from the step to LOCK). The sweeps are `+case=relock_sweep +band=31` and `+band=0` of the same testbench (held codes 17 to 238, four sub-LSB positions, 16 steps, 1216 runs at 9 ps per LSB and a band step of 122 LSB), with the worst relock in cycles and the runs over 100.

Attempt 1 missed the limit by one cycle on band 0, at the return phase nearest the target on the clamped side (15/16 of a period). The slip there covers nearly a whole period at 128 LSB a cycle, about 17 cycles, and the overshoot at the crossing is then recovered at the 16 LSB that are left. It also slowed band 31 where the clamped step is still long, since held codes 128 to 191 went from 80 to 83 cycles to 89 to 91. Its first build also slipped on the cycle of the first real change, before frozen cleared, and gave 110 cycles. The figures in the table are from the corrected build.

Attempt 2 sends the fine code to the other end of its range, so at 240 the slip step is 240 LSB instead of 128, and slips only where less than half of Kp is left towards the outer end. With 64 LSB or more left, creeping half a period takes no longer than the slip and the overshoot after it, so the code clamps as before. It passes r16_relock_outer_band with a worst of 99 cycles, one cycle inside the limit, at the same return phase on band 0, and it was kept. The mid-range relock is unchanged. The default sweep on band 16 gave 116 cycles with one run over 100 as before, r5_relock_loop 76, r5_relock_clamp 86 and s3_relock_held_ends 70 cycles, and every other case of the bench passes. In the whole bench, band_search, s1_stuck_fine and r15_ref_search printed slightly different lock times, because they follow r16_relock_outer_band and start at another time, while each run alone printed the same lines as before.

The sweeps at other loop gains and band steps gave the following (worst cycles, runs over 100 of 1216).

| Sweep | Band 16 | Band 31 before | Band 31 after | Band 0 before | Band 0 after |
|---|---|---|---|---|---|
| 8.75 ps per LSB | 115, 3 | 145, 65 | 115, 4 | 141, 70 | 117, 4 |
| 10 ps per LSB | 114, 2 | 140, 55 | 115, 2 | 133, 60 | 112, 1 |
| 4.5 ps per LSB | 94, 0 | 210, 119 | 116, 40 | 198, 115 | 124, 43 |
| band step 78 LSB | 88, 0 | 144, 60 | 97, 0 | 137, 66 | 114, 1 |
| band step 173 LSB | 115, 8 | 145, 66 | 114, 3 | 140, 74 | 120, 7 |

At 4.5 ps per LSB the outer bands stay slower than band 16. Held codes 191 to 238 on band 31 and 17 to 64 on band 0 gave 101 to 124 cycles. The one run traced there (target 17.354 on band 0, 124 cycles) entered TRACK 51 cycles after the step with I restored 0.4 LSB below the target, and its first lock window held a run of 12, as in the slow run at code 60 on band 16. The slowest run at code 15 with 9 ps per LSB (target 15.354, 121 cycles) entered TRACK at cycle 48 and lost its first window to a run of 13 in the same way.

Held codes nearer the outer end, 64 runs each with `+level=N`, gave the following (worst cycles, runs over 100).

| Held code | Band | Before | Attempt 1 | Attempt 2 |
|---|---|---|---|---|
| 240 | 31 | 154, 24 | 100, 0 | 100, 0 |
| 245 | 31 | 204, 29 | 112, 18 | 107, 19 |
| 250 | 31 | 376, 64 | 152, 64 | 149, 64 |
| 253 | 31 | 10 runs without lock or relock | 5 without | 5 without |
| 15 | 0 | 149, 25 | 121, 2 | 121, 2 |
| 10 | 0 | 190, 28 | 107, 23 | 103, 8 |
| 5 | 0 | 313, 57 | 135, 57 | 131, 57 |
| 2 | 0 | 2 runs without lock or relock | 1 without | 216, 64 |

Within 10 LSB of the outer end the relock still takes more than 100 cycles in many runs, because the overshoot at the crossing is recovered at the few LSB that are left. r16_relock_outer_band holds I 15 LSB from the end, and the re-centring bound keeps I 16 LSB inside on every other band.

A target held this close to the outer end of band 0 or 31 lies outside 600 to 800 MHz when the DCO has the range margin that the architecture budgets (10 % beyond both ends at every corner, while the last 16 LSB of the fine range are about 0.8 % of f). That margin belongs to the DCO's own benches and was not checked here.

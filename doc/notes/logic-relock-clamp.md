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

The logic now keeps I at least 16 LSB inside the fine range: when a lock window passes in TRACK, and in LOCK, an integrator nearer an end steps the band towards that end and starts again from fine = 128 (doc/logic.md). A relock therefore no longer starts from a held code within 16 LSB of an end, except on band 0 and 31, and r5_relock_clamp now holds I at 239.4, 230.4, 16.6 and 25.6, reached by locking 4 LSB further in and letting the target drift out. Its worst relock is 86 cycles, and the relock sweep over held codes 17 to 238 gave a worst of 116 cycles with one run of 1216 over 100 (`+case=relock_sweep`, 9 ps per LSB, band step 122 LSB). The cases at band 0 and 31 stay open.

## Band 0 and 31

The cases at band 0 and 31 are still open, and the logic bench keeps them as the listed miss r16_relock_outer_band. It holds I at 240.35 on band 31 and at 15.65 on band 0 and steps the phase at 16 points across a period. The relock took 79 to 154 cycles on band 31 and 73 to 146 on band 0, with 6 of the 16 steps over 100 at each (`python3 tests/test_logic.py bench`). `+case=relock_sweep +band=31 +level=N` (and +band=0) gave a worst of 154 cycles at 240 and 376 at 250, and 149 at 15 and 313 at 5. At 253, 10 of the 64 preset starts never locked in the first place, and the other 54 relocked in up to 1227 cycles (read from a copy of the testbench that prints every run). At 2 on band 0 no preset start locked.

The cause is the one above without its cure. The relock's proportional step towards the outer end clamps at 255 (or 0), and there is no slower band beyond 31 (or faster band below 0) to take it. The phase is then pulled in by the 255 - floor(I) LSB that are left, 15 LSB (135 ps a cycle) at 240 and 2 LSB at 253, and the same short step slows every halving that follows, since each overshoot from the other side is recovered at that rate. Re-centring can't help, because it has no band to go to either.

We tried one variant of the logic on a copy. Until the first sign change, a relock on band 31 or 0 whose step would clamp took the other side's step instead, so the divided clock slipped a cycle through the detector's false point rather than creeping back. The worst cases fell to 101 cycles at 240 and 172 at 250 on band 31 and to 130 at 15 and 150 at 5 on band 0, with 5, 60, 1 and 52 of 64 runs still over 100. The halvings after the first change stay slow, so the variant does not meet the limit and was not kept.

A target held this close to the outer end of band 0 or 31 lies outside 600 to 800 MHz when the DCO has the range margin that the architecture budgets (10 % beyond both ends at every corner, while the last 16 LSB of the fine range are about 0.8 % of f). That margin belongs to the DCO's own benches and was not checked here.

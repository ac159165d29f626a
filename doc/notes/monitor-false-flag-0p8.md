# Monitor: a fine code stuck 0.8 % off was flagged

## What failed

Logic-bench case s1_stuck_fine forces the fine code 1.2 % and 0.8 % off, both signs, with the whole sequencer running. 1.2 % was flagged inside two windows (cycles 922 and 944), as it must be. 0.8 % was flagged too, after about 4000 cycles, with window counts of 2012 and 2086 against 2048 and a threshold of 20 edges.

## Cause

The count was a real deviation, made by the sequencer's own re-centring. We confirmed it from the bench's records by printing, for every monitor window, the cycles spent on each band, the states and the mean offset of the oscillator from the target (a copy of the testbench with those prints, `+case=s1_stuck_fine`).

With the tune node stuck, the loop keeps losing lock and relocking until the acquisition timeout restarts it through the band search, which ends on band 16 again (cycle 2573 to 3005 in the +0.8 % run). The cold start that follows moves I freely, because the fine code has no effect, and the gear ladder happened to end with I at 253.4 when TRACK was entered (cycle 3846). The integrator was then within 16 LSB of the end, so re-centring stepped the band to 17. The DCO, whose band still works, moved 122 LSB further off (6.3 %). The window that held those 184 cycles averaged 1.76 % off, and its count of 2012 was right. The -0.8 % run did the same with a count of 2086. The relock's own band steps were not the cause, since they lasted one cycle in each window.

## Fix

Re-centring in TRACK now waits for a lock window that passes (its sign rules and its fmon count) instead of acting on the first cycle of TRACK. In LOCK it still acts on every cycle. A loop that has passed a lock window is tracking, so an integrator near an end then really marks a target near the end of the fine range. A loop with a stuck tune node never passes a window (its runs of about 60 equal signs break the run rule), so the sequencer no longer moves its band, and the window counts stay at 2031 and 2065. The monitor itself is unchanged.

With the change every case of the logic bench passes, s1_stuck_fine among them, apart from the listed miss r16_relock_outer_band (design note Relock with the fine code clamped). The 0.8 % runs end in FAIL after the second acquisition timeout, with no flag in eight windows. A copy of the case run with the loop first locked at six other targets on band 16 (60.2 to 150.9) gave the same result, 1.2 % flagged at cycles 893 to 959 and 0.8 % never. The cost is one lock window: the r16_recentre starts now lock 137 to 199 cycles after ACQUIRE instead of 102 to 144.

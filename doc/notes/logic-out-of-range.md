# Target beyond the fine range

## What failed

With the target outside the fine range at the band in use, the loop never reaches FAIL, and in four of six runs it asserts lock at a frequency error of about 8 %. The case fail_out_of_range of the loop testbench showed it (`python3 tests/test_logic.py bench`, behavioural loop at 9 ps per LSB, targets at fine 300, -50, 340 and -90 from a cold start and 300 and -50 from preset codes at fine 128). Two runs cycled between TRACK and a relock about 160 times in 20000 cycles (157 and 163 in the last run), and four stayed in LOCK with the integrator between 128 and 144.

## Cause

The sampling detector only sees the phase modulo one reference period. A frequency error it can't remove makes the phase slip, and the signs beat in runs of equal length, half ones and half zeros, whatever the sign of the error. The integrator gets no net push, so it is never held at a rail for 64 cycles. Runs between 2 and 11 cycles long (a slip every 4 to 22 cycles, a frequency error of about 25 % down to 4.5 %) meet the lock rule, since every window holds several sign changes, no run of 12 and no runs of one. Cold gear shifts and relock halvings also fire on such runs, so the beat walks the sequencer to TRACK.

Inside the fine range the cold start captures. The case r1_capture_range of the same testbench locks from fine 128 at every offset from 0.5 % to 5 % (111 LSB) of either sign and four start phases, with I within 0.44 LSB of the target.

## Fix

Two rules in the logic now end these runs (doc/logic.md). Lock also needs the fmon count over the lock window within one edge of 4N, which a beat 4.5 to 25 % off frequency can't meet, and a loop that has not reached LOCK 2560 cycles after entering ACQUIRE restarts through the band search once and then ends in FAIL. A third rule changed what the case can expect. An integrator within 16 LSB of an end when a lock window passes in TRACK, or in LOCK, moves the band one code towards that end, and a timeout restarts the band search, so a target just beyond the fine range of band 16 can be reached on band 15 or 17.

The case was therefore extended to ten runs and judged again. No run may lock more than 3 LSB off frequency. Runs on band 0 and 31, where no band step can help, must end in FAIL, and runs on band 16 must end in FAIL or locked on frequency. In `python3 tests/test_logic.py bench` (behavioural loop, 9 ps per LSB, band step 122 LSB) the targets 340 and -90 from a cold start and -50 from preset codes on band 16, and every run on band 0 and 31, ended in FAIL at cycle 5153 or 5154. The targets 300 and -50 from a cold start and 300 from preset codes on band 16 re-centred and locked on band 17 or 15 with I at 178 or 72, which is where the target lies there. None locked off frequency, and the case passes.

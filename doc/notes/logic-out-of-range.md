# Target beyond the fine range

## What failed

With the target outside the fine range at the band in use, the loop never reaches FAIL, and in four of six runs it asserts lock at a frequency error of about 8 %. The case fail_out_of_range of the loop testbench showed it (`python3 tests/test_logic.py bench`, behavioural loop at 9 ps per LSB, targets at fine 300, -50, 340 and -90 from a cold start and 300 and -50 from preset codes at fine 128). Two runs cycled between TRACK and a relock about 160 times in 20000 cycles (157 and 163 in the last run), and four stayed in LOCK with the integrator between 128 and 144.

## Cause

The sampling detector only sees the phase modulo one reference period. A frequency error it can't remove makes the phase slip, and the signs beat in runs of equal length, half ones and half zeros, whatever the sign of the error. The integrator gets no net push, so it is never held at a rail for 64 cycles. Runs between 2 and 11 cycles long (a slip every 4 to 22 cycles, a frequency error of about 25 % down to 4.5 %) meet the lock rule, since every window holds several sign changes, no run of 12 and no runs of one. Cold gear shifts and relock halvings also fire on such runs, so the beat walks the sequencer to TRACK.

Inside the fine range the cold start captures. The case r1_capture_range of the same testbench locks from fine 128 at every offset from 0.5 % to 5 % (111 LSB) of either sign and four start phases, with I within 0.44 LSB of the target.

## Fix

Not fixed in the logic yet. The frequency monitor's freq_fault will drop a false lock, but on its own it restarts ACQUIRE, where the same beat leads back to TRACK. FAIL needs a rule that the beat trips as well, for example a count of freq_fault events or of losses since the last band search, feeding the band-search retry and then FAIL. The case stays in the testbench as an expected miss until that is built.

# Lock output that pulsed at mode changes

## What failed

The design review found lock unclean at six mode changes (R19 to R24) and three faults in the plan's first fixes (R32 to R34). We wrote a logic-bench case for each and a lock checker that watches lock through every case (doc/logic.md, Tests). To see that each case catches its fault, a copy of the RTL of commit a74204b was built with the new testbench (Verilator 5.046, as in tests/test_logic.py, with the one reference to a new sequencer signal tied off) and each new case run once. Nothing of that copy is kept in the project. The figures after come from `python3 tests/test_logic.py bench` on the changed RTL. Both are the behavioural loop, not the schematic.

| Case | Before (a74204b) | After |
|---|---|---|
| r19_recentre_bound | 9 lock glitches: lock rose at targets 15.75 to 16.3 LSB from an end and the re-centre rule dropped it one cycle later | no glitch, LOCK or a re-centring in 66 to 113 cycles, lock held |
| r20_ref_gap_lock | 11 of the 64 gaps at the watchdog's time cleared lock for a few cycles with the sequencer still in LOCK and no sticky loss | each of those gaps is one loss, relocked in 57 to 60 cycles |
| r21_window_run | windows ending in runs of 9, 10 and 11 that go on to 16 entered LOCK 4 signs after the window, then lost it | refused, the loop steps back a gear |
| r22_dropout_track | 207 to 581 cycles from the return to LOCK | 59 to 96 cycles |
| r22_dropout_track_entry | 214 to 572 cycles | 59 to 102 cycles, listed miss (note Relock from the first cycles of TRACK) |
| r33_dropout_acquire | 4 of 40 starts over the cold-lock limit, worst 28.8 us | 4.5 to 15.3 us |
| r32_relock_held_near_ends | the setup could not hold I nearer an end than 16 LSB: as the target drifted past 16 the loop re-centred in LOCK and relocked on the next band | 58 to 73 cycles at held codes 8.5 to 16 LSB from either end |
| r23_fmon_stop | no FAIL within 3000 cycles of the return, from LOCK or from the band search | FAIL 2648 and 173 cycles after the return |
| r24_monitor_verdict | lock rose with the count at the monitor window's last cycle and fell at the verdict 5 cycles later | no lock at the 9 placements up to 4 cycles past the verdict |
| gain_trk_refused | GAIN_TRK with log2 Kp 7 or a Ki exponent of 11 taken | refused with STATUS bit 14 |

## Cause

Lock was the flop of state == LOCK, cleared at once by ref_lost, and several rules acted a cycle or a state apart from the edge that set it. The re-centre bound of 16 LSB held in LOCK as well, so a loop that settled with I at 16.0 re-centred as soon as I dipped below. ref_lost fell at the first reference edge that the watchdog saw again, so a gap just over its 32 fmon cycles gave a pulse of one or two fmon cycles that cleared lock while the sequencer on clk_ref never saw it. The sign rules stopped at the window's end, while the run went on through the 3 or 4 cycles of the count wait. The monitor's verdict reached the sequencer one cycle after it was judged. ref_back was the synchronised level of ref_lost, which ACQUIRE ignored, TRACK answered with a gear step back, and a stopped fmon held high for ever, keeping the band search idle.

## Fix

The rules are in doc/logic.md. ref_lost is held until the watchdog has seen four reference edges, and each loss crosses into clk_ref as a toggle whose change is a one-cycle ref_back. In TRACK and LOCK it starts the relock ladder, in ACQUIRE the ladder that ACQUIRE began with, from the held codes, and it takes precedence over the last gear shift on the same edge, so it can't be lost. The re-centre bound is 16 LSB on the edge that would assert lock and 8 LSB in LOCK and through a relock. The sign rules run through the count wait, and a passing count waits for a monitor verdict in flight. A GAIN_TRK whose gear below would leave the legal range is refused.

Four existing cases changed the loop on the cycle lock rose (the loss cases r4_loss and r5_relock_rule, and s1_stuck_fine and s2_ref_stop through their cold start), which the lock checker counts as a glitch whatever the logic does. They now hold lock for the checker's 64 cycles first and still pass.

## Open

A lock window that passes earlier in a monitor window than its last cycle, with fmon 1.2 % off, still enters LOCK and is dropped by the verdict up to 64 cycles later. No rule of the plan sees that verdict sooner, and r24_monitor_verdict does not run those placements. The relock from the first cycles of TRACK is the listed miss above.

Design review findings
======================

The plan was reviewed before design work by working concrete cases through it by hand and with
small noiseless models of its own loop equations. No circuit was simulated in that review. Each
finding below names the case that failed, how serious it was, what was changed, and the test or run
that now covers it. Where nothing covers a finding yet, the entry says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a full cycle of latency every run of equal signs is at least two long, so a gear
       trigger on a run of alternating signs never fires and a cold start never leaves ACQUIRE.
     - Blocks cold lock and relock
     - A gear shifts after two sign changes that each end a run of two or more equal signs. Four
       runs of one in a row reset the count, a single run of one resets nothing.
     - ``tests/test_logic.py`` case R1 (behavioural loop around the RTL with the real one-cycle
       sampling and half-cycle update). The model's cold start at N = 12, 14 and 16 is not built yet.
   * - R2
     - Dividing the acquisition gains by four never lands on the tracking gains, and stopping
       early leaves 78 to 87 ps of limit cycle.
     - Blocks limit-cycle jitter after a cold start
     - Both gains halve at each shift, seven shifts reach Kp = 1 and Ki = 1/16, and GAIN_TRK is
       loaded on entry to TRACK.
     - ``tests/test_logic.py`` case R2 reads the gains on entry to TRACK.
   * - R3
     - Integer codes one LSB either side of the integrator, with a full cycle of latency, give
       about 50 ps of limit cycle, and more with DAC DNL.
     - Blocks limit-cycle jitter
     - The code is registered on the falling reference edge and TRACK brackets the integrator with
       floor(I) and floor(I) + 1. The DAC has unary MSB segments with a DNL target of 0.25 LSB.
     - ``tests/test_logic.py`` case R3 (bracketing and the half-cycle update, with a noiseless
       sweep of sub-LSB positions). The transistor row limit_cycle_tie in the loop bench. The
       model's sweep with the measured DNL is not built yet.
   * - R4
     - A lock rule of eight sign changes in 32 cycles misses some true-lock patterns and accepts
       the detector's false point, where signs alternate every cycle.
     - Risks the lock rows
     - Lock needs at least three changes, no run of 12 and no four runs of one in a row in a
       32-cycle window.
     - ``tests/test_logic.py`` case R4 (recorded patterns: the false point must not lock, a
       true-lock pattern with an isolated run of one must). The thresholds are first values until
       the model's sign statistics set them.
   * - R5
     - Relock with a large integral gain winds the integrator up during the pull-in and takes
       3.4 us at the median.
     - Blocks relock
     - The integrator is frozen until the first sign change, Ki stays 1/16 and Kp starts at 128,
       halving at each sign change that ends a run of two or more.
     - ``tests/test_logic.py`` cases r5_relock_rule and r5_relock_loop check the rule in the
       logic (relock within 71 cycles at eight return phases in the behavioural loop). The relock
       time over return phases in the model comes with the model, which is not built yet.
   * - R6
     - The first monitor window spans bias settling and the band search and flags a false fault
       after every cold start.
     - Risks the monitor rows and cold lock
     - Windows start on entry to TRACK. The second review (case M1 below) changed the rule again.
     - Nothing yet. The monitor is not built.
   * - R7
     - The MIM spread compresses the bank at the fast corner, an extracted ring runs slower than
       its schematic, and the ring's own power was underestimated.
     - Risks the range rows, band overlap and power
     - The bank is sized per corner with the MIM spread and the switch's off-state junction in
       series, the schematic carries wire loads for 0.6 of bare speed, and the DCO budget is
       7.5 mW.
     - The DCO bench (f_low_mhz, f_high_mhz, overlap_pct) at tt, ss and ff in ``signoff run``.
       The extracted core is not drawn yet.
   * - R8
     - Settling after the phase step depends on where the target falls between two codes, so a
       separately fitted model disagrees with the transistors by over 20 % in many draws.
     - Risks model agreement
     - The model's DCO is offset until its locked integrator matches the transistor run's.
     - Nothing yet. The model is not built, so settle_error_pct stands in the pending list.
   * - R9
     - At -88 dBc/Hz and a 1 MHz loop corner the integrated jitter is 13.8 ps, which does not
       leave the margin the budget wanted.
     - Risks random jitter
     - The DCO is budgeted at -92 dBc/Hz at 1 MHz at ss and the bandwidth at 1.5 to 3 MHz.
     - Nothing yet. The phase-noise estimate comes with the model.
   * - R10
     - From preset codes lock comes at cycle 47 to 168, so the transistor run is long and the
       whole sign-off nears two and a half CPU hours.
     - Risks the CI time
     - 50 time steps a DCO cycle while settling and 200 in the TIE window, with the loop runs
       started first.
     - The loop bench prints sim_time_us, cpu_minutes and wall_minutes at each corner. The run at
       tt took 33.6 CPU minutes for 3.57 us at 50 steps a cycle throughout. The 200 steps a cycle in
       the TIE window are not taken, because they would bring the run to about two CPU hours a
       corner (doc/notes/loop-run-time.md), and that stands in signoff/pending.

Cases of the second review
--------------------------

A second reading of the plan and the specification gave three more cases. All three held for the
plan as written. Nothing was simulated in that reading. The labels below are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In LOCK at N = 16 the tune node sticks and the DCO stays 1.2 % off. The divided clock slips
       240 ps a cycle, runs of about 41 equal signs drop lock, and every monitor window is then
       discarded because it is not wholly in TRACK or LOCK, so freq_fault never rises.
     - Blocks monitor_flag
     - Windows run through ACQUIRE, TRACK and LOCK and are discarded only when they overlap a band
       search or ref_lost. The flag is tested with the whole sequencer and a stuck tune node.
     - Not built yet. The rule is written in ``doc/monitor.md`` and the case stands in
       signoff/pending as review_case_monitor_windows.
   * - S2
     - The reference stops while in LOCK. The sequencer and lock detector run on the stopped
       clk_ref, so lock keeps its 1 until the reference returns, or for ever. A relock bench timed
       from the returning edge finds the stale 1 and reports almost no relock time.
     - Blocks relock and the lock output
     - Lock is cleared asynchronously by the registered ref_lost and released through the clk_ref
       synchroniser. The relock bench requires lock low during the dropout and times its next
       rising edge.
     - Not built yet. The rule is written in ``doc/monitor.md`` and the case stands in
       signoff/pending as review_case_lock_on_ref_loss.
   * - S3
     - The held fine code sits near an end of its range (I at 240 or 250) and the reference returns
       with the divided clock 10 ns early. The proportional step clamps at 255, so the pull-in
       takes 67 to 200 cycles and relock exceeds 2 us.
     - Blocks relock
     - While the proportional step would clamp in a relock (Kp of 64 or more), the band moves one
       code towards the clamped end and fine = floor(I). The integrator is held while either side
       clamps, and I is restored to its value at the start of a run that drops lock.
     - ``tests/test_logic.py`` case r5_relock_clamp: I near 240, 250, 15 and 5, jumps of 7 to
       9.9 ns of either sign. Before the fix the worst relock took 1041 cycles, after it 83. A held
       code within two LSB of an end, or at band 0 or 31 with no adjacent band, still takes up to
       1222 cycles (``doc/notes/logic-relock-clamp.md``). The model's relock row is not built yet.

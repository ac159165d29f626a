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
       runs of one in a row reset the count (GEAR_ONES_LIMIT), a single run of one resets nothing.
       The lock window has its own, longer limit (R4).
     - ``tests/test_logic.py`` case R1 (behavioural loop around the RTL with the real one-cycle
       sampling and half-cycle update). The case ones_stats found chains of runs of one only in
       TRACK and LOCK, where the gear rule does not act, so its limit stays at 4. The model's cold
       start at N = 12, 14 and 16 is not built yet.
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
     - Lock needs at least three changes, no run of 12 and no chain of 16 runs of one in a row
       in a 32-cycle window. The first limit of four runs of one refused nearly every window in
       the model with the target half an LSB between codes, so it was set again from the sign
       statistics of the logic bench's behavioural loop: chains of at most 11 in true lock over
       32 target positions, at 5 and 10 ps per LSB, with up to 4.2 ps of sample noise, against
       30 in every window at the false point.
     - ``tests/test_logic.py`` cases R4 (recorded patterns: the false point must not lock, a
       true-lock pattern with an isolated run of one must), r4_half_lsb (the model's runs at half
       an LSB, which fail the old limit, and the closed loop at 120.5) and ones_stats (the
       statistics). With the new limit the model bench at ss gave relock_us = 1.93 us against
       2 us. It was not rerun at tt or ff.
   * - R5
     - Relock with a large integral gain winds the integrator up during the pull-in and takes
       3.4 us at the median.
     - Blocks relock
     - The integrator is frozen until the first sign change, Ki stays 1/16 and Kp starts at 128,
       halving at each sign change that ends a run of two or more. A relock from LOCK now holds
       I through the whole ladder, since integrating the pull-in still left I up to half an LSB
       off at TRACK (``doc/notes/logic-relock-held-ladder.md``).
     - ``tests/test_logic.py`` cases r5_relock_rule and r5_relock_loop check the rule in the
       logic (relock within 76 cycles at eight return phases in the behavioural loop), and the
       relock sweep of the loop testbench gives 90 cycles at worst over 1216 runs. The model's
       relock row covers 16 return phases at three held codes and every N at each corner.
   * - R6
     - The first monitor window spans bias settling and the band search and flags a false fault
       after every cold start.
     - Risks the monitor rows and cold lock
     - Windows start on entry to TRACK. The second review (case M1 below) changed the rule again.
     - rtl/hasten_monitor.sv runs windows only in ACQUIRE, TRACK and LOCK (the rule of S1
       below), so no window spans BIAS_SETTLE or the band search. No bench yet checks the flag
       through the first windows after a cold start.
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
     - The loop bench runs the model from the transistor run's codes and step, searches the
       offset, prints both locked integrators and fails if they differ by over 0.1 LSB. At tt they
       matched on the first pass (129.906 and 129.952), but with the detector measured without the
       wire load on div the model locked one lock window later (102.5 against 63.5 cycles,
       settle_error_pct 61.4, doc/notes/model-agreement-tt.md). With the load in the detector deck
       the whole tt run gave 65.5 against 63.5 cycles, settle_error_pct 3.1. In the clean-clone CI
       run of commit 657d992 the bench gave 3.1, 6.8 and 0.0 % at tt, ss and ff, each on the
       first offset pass.
   * - R9
     - At -88 dBc/Hz and a 1 MHz loop corner the integrated jitter is 13.8 ps, which does not
       leave the margin the budget wanted.
     - Risks random jitter
     - The DCO is budgeted at -92 dBc/Hz at 1 MHz at ss and the bandwidth at 1.5 to 3 MHz.
     - tests/test_phase_noise.py reproduces the 13.8 ps known answer. The model bench estimates the
       DCO at -94.1 dBc/Hz at 1 MHz at ss (-98.5 at tt) and rj_ps at 3.4 ps at ss under the model's
       measured transfer (`signoff sim signoff/hasten.toml model --corner ss`, schematic, estimate from
       .noise and the ISF). Its bandwidth is 2.5 to 3.9 MHz over the corners, above the 1.5 to 3 MHz
       of the budget at ss (doc/phase_noise.md).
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
     - Logic-bench case s1_stuck_fine (fine code stuck 1.2 % off in lock, both signs, flagged
       within two windows, figures in ``doc/monitor.md``, and 0.8 % off never flagged in eight
       windows). The 0.8 % runs were once flagged, because re-centring moved the band of a loop
       that tracked nothing. Re-centring in TRACK now waits for a passing lock window
       (``doc/notes/monitor-false-flag-0p8.md``). The model's flag_up and flag_down runs, with the
       deviation present from the first window, flag it in one window at tt, ss and ff (README).
   * - S2
     - The reference stops while in LOCK. The sequencer and lock detector run on the stopped
       clk_ref, so lock keeps its 1 until the reference returns, or for ever. A relock bench timed
       from the returning edge finds the stale 1 and reports almost no relock time.
     - Blocks relock and the lock output
     - Lock is cleared asynchronously by the registered ref_lost and released through the clk_ref
       synchroniser. The relock bench requires lock low during the dropout and times its next
       rising edge.
     - Logic-bench case s2_ref_stop: lock low 340 ns after the reference stops for good, and a
       2 us stop relocks 60 cycles after the return. The model's relock row is not measured yet.
   * - S3
     - The held fine code sits near an end of its range (I at 240 or 250) and the reference returns
       with the divided clock 10 ns early. The proportional step clamps at 255, so the pull-in
       takes 67 to 200 cycles and relock exceeds 2 us.
     - Blocks relock
     - While the proportional step would clamp in a relock (Kp of 64 or more), the band moves one
       code towards the clamped end and fine = floor(I). The integrator is held while either side
       clamps, and I is restored to its value at the start of a run that drops lock.
     - ``tests/test_logic.py`` case r5_relock_clamp, jumps of 7 to 9.9 ns of either sign. With I
       near 240, 250, 15 and 5 the worst relock took 1041 cycles before the fix and 83 after it.
       Since R16 keeps I 16 LSB inside the range, the case holds I at 239.4, 230.4, 16.6 and 25.6,
       with a worst of 86 cycles. Case s3_relock_held_ends holds I at 239 and 16 through a 2 us
       dropout, times the relock from the returning reference at 16 return phases and found 58 to
       70 cycles, with lock low 340 ns after the stop. On band 0 and 31, where there is no adjacent
       band, the relock slips a cycle through the detector's false point instead (R16 below).
       The model's relock row sweeps held codes on the bands nearest the target.

Findings of the review of the first transistor loop
---------------------------------------------------

The first transistor loop did not lock at tt from its preset codes. Reading that run and the logic
gave R11 to R13, and working the changed plan through a noiseless model of the loop gave R14 to
R17. A later transistor run at ss with the preset gains changed gave R18. The rows below say what
the logic now does and which case of ``tests/test_logic.py`` covers each, from the behavioural
loop around the RTL, and where the transistor loop bench covers it too.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A preset start at Kp = 8 with Ki = 1/16 and I frozen until the first sign change never
       leaves ACQUIRE when the code is about 8.4 LSB off: the sign never changes, I never
       unfreezes, no rail is reached and nothing times out.
     - Blocks every lock row from preset codes
     - A preset start enters the cold ladder two gears down (Kp = 32, Ki = 2, I running). A loop
       not in LOCK 2560 cycles after entering ACQUIRE restarts through the band search, and the
       second time ends in FAIL. A rail held for 256 cycles does the same.
     - Cases r11_preset_lock (2.3 to 24 LSB of either sign at 5.0 and 7.75 ps per LSB, worst
       121 cycles against 200), r11_acquire_timeout (the frozen rule as a relock with Kp = 8 restarts
       after 2560 cycles and locks, alternating signs restart and then FAIL), preset_path and
       fail_rail. The old rule's hang is in ``doc/notes/logic-preset-hang.md``. The transistor loop
       bench (rows lock_typical and lock_all_corners) locks from its preset codes in 63.5, 58.5
       and 100.5 cycles at tt, ss and ff (``doc/notes/loop-bench-single-pass.md``).
   * - R12
     - BIAS_SETTLE (32 cycles) is shorter than the fine path's settling to one LSB, so ACQUIRE
       began about 7 LSB off the table's code.
     - Risks every lock row and cold lock
     - BIAS_SETTLE takes its length from CTRL[13:8] in units of 8 cycles, 80 cycles from reset,
       and a count under 32 cycles is refused with STATUS bit 8.
     - Case r12_settle_count. The settle bench measures bias enable to vtune and to the DCO
       frequency within one LSB at tt, ss and ff (rows fine_path_settle, dco_settle and
       dco_final_drift, at most 0.64 us and 0.5 LSB). After the bias block's bus hold, the DAC's
       faster cascode bias and the bank's plate ties, the worst is 0.30 us at ss, and 32 cycles
       suffice. The transistor loop bench writes 32 cycles and starts ACQUIRE within 2 ps of the
       predicted phase at every corner.
   * - R13
     - The transistor loop bench took 33.6 CPU minutes at tt in two passes with pre-roll.
     - Risks the CI time and the TIE figure
     - One transistor pass from preset codes, run through libngspice: the reference is moved
       while the run is paused before ACQUIRE, and the run ends 60 cycles after lock. The pre-roll
       is the register writes and BIAS_SETTLE, with no probe pass.
     - The loop bench prints its simulated time and CPU minutes (``doc/notes/loop-bench-single-pass.md``:
       29.6 to 46.1 CPU minutes a corner, ff above the 30 aimed at). ``make loop-steps`` records the
       TIE at 50 and at 200 steps a DCO cycle from the same state at ACQUIRE: 20.3 and 19.4 ps at
       tt, within 3 ps, so 50 steps stand.
   * - R14
     - A 512-cycle ACQUIRE timeout restarts the band search before a 1024-cycle monitor window
       ends, so a stuck tune node 1.2 % off is never flagged.
     - Blocks the monitor flag
     - The timeout runs from ACQUIRE entry to LOCK through ACQUIRE and TRACK and is 2560 cycles,
       longer than two monitor windows.
     - Case r11_acquire_timeout checks the 2560 cycles, and s1_stuck_fine flags a 1.2 % stuck code
       with the whole sequencer.
   * - R15
     - A preset code one band off locks with the DCO 5 to 40 % off, because cycle slips give runs
       of 2 to 11 that pass every sign rule.
     - Blocks the lock output's meaning
     - Lock also needs the fmon count over the same 32-cycle window within one edge of 4N. The
       count crosses from clk_mon through a synchronised window level and a qualified hold.
     - Cases r15_lock_count (on frequency at N = 12, 14, 16, refused at 3.5 % either way, at the
       wrong N and with fmon stopped), r15_band_off (never locks off frequency) and
       fail_out_of_range, and r15_ref_search (a reference lost in the band search restarts the
       search and locks on the right band).
   * - R16
     - A relock from a held integrator near an end of the fine range takes 2.2 to 7.3 us, because
       the slowing step clamps once Kp is below 64.
     - Blocks relock
     - When a lock window passes in TRACK, and in LOCK, an integrator within 16 LSB of an end
       steps the band towards that end and starts ACQUIRE again at Kp = 128 from fine = 128. No
       step beyond band 0 or 31.
     - Cases r16_recentre (preset codes 250, 241, 6 and 14 re-centre once and lock, band 0 and 31
       stay), r5_relock_clamp (held I at 16.6 and 239.4, worst relock 86 cycles) and
       s3_relock_held_ends (I held at 239 and 16 through a 2 us dropout, 16 return phases, 58 to
       70 cycles from the return). Case r16_relock_outer_band holds I at 240.35 on band 31 and
       15.65 on band 0, where no band is left. There a relock with less than half of Kp left
       towards the outer end sends the fine code to the other end until the first sign change, so
       the divided clock slips a cycle through the detector's false point. It relocks in 79 to 94
       and 73 to 99 cycles against 100 (154 before). Held codes within 10 LSB of the outer end of
       band 0 or 31 still take longer (149 cycles at 250 on band 31, 131 at 5 on band 0, listed
       in ``signoff/pending``; ``doc/notes/logic-relock-clamp.md`` has the three attempts).
   * - R17
     - A reference that misses 11 to 14 edges and returns in phase adds 22 to 28 edges to a
       monitor window and flags a loop that is on frequency.
     - Risks the monitor's false flags
     - A window in which the watchdog saw a gap longer than 4 fmon cycles is discarded.
     - Logic-bench case r17_ref_gap: gaps of 11, 14, 17 and 20 edges raise no flag, each
       discarding one window.
   * - R18
     - At ss TRACK was entered with I 1 to 2 LSB behind a drifting target, and each run of 16
       restarted the relock at Kp = 128, which kicked the phase by about 800 ps.
     - Risks every lock row
     - In TRACK before lock a run of 16 steps back one gear (Kp = 2, Ki = 1/8, cold gear rule).
       Only a loss from LOCK relocks from Kp = 128.
     - Cases r18_track_drift (2 LSB behind a target drifting 1 LSB a microsecond, either sign,
       locks with one step back and never above Kp = 2) and r4_loss. The transistor loop at ss locks
       in 58.5 cycles with no loss on the way.

Findings of the review of the three-corner loop
-----------------------------------------------

With the loop locking on transistors at tt, ss and ff, a review read the loop bench, the netlists,
the model and the logic, ran cases on the logic bench and worked the tracking loop through a small
noiseless bang-bang model. It found the lock output unclean at several mode changes (R19 to R24) and
the loop bench's step, band tables and time step judged under easier conditions than stated (R29 to
R31). A second reading of the fixes, through a noiseless cycle model of the new rules, gave R32 to
R34. Of the bandwidth and the model's rows of the same reviews, R25 is taken below and is not met;
R26 to R28, R35 and R36 are not covered here yet. The logic-bench figures below are from ``python3 tests/test_logic.py bench``
(Verilator, behavioural loop around the RTL), which prints lock_glitches over every case: lock rises
followed by a fall within 64 cycles, and falls without sticky loss or with the sequencer still in
LOCK. The project row lock_glitches holds it at 0.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Preset fine 10 with the target 16.3 LSB from the end at 8.2 ps a step: lock rises and the
       re-centre rule drops it on the same edge, swinging the fine code over its range.
     - Lock output pulses
     - The re-centre bound is judged on the edge that would assert lock, where I past it
       re-centres instead. In LOCK the bound is 8 LSB.
     - Case r19_recentre_bound: 24 starts with the target 15.5 to 16.5 LSB from either end at 8.2
       and 5.0 ps a step lock or re-centre in 66 to 113 cycles (limit 200). The review's case locks
       in 74 cycles and holds. The RTL before the change gave 9 glitches.
   * - R20
     - A 16-edge reference gap in LOCK: ref_lost pulses for one fmon cycle, lock clears for 52 to
       60 ns, and the sequencer never sees it.
     - Lock output pulses unrecorded
     - ref_lost is held until four reference edges have returned, and each loss crosses into
       clk_ref as a toggle, so ref_back is one event that drops lock and sets sticky loss.
     - Case r20_ref_gap_lock: 104 gaps of 11 to 20 edges over fmon phase. Gaps of 11 to 15 edges
       hold lock, 16 to 20 relock in 56 to 60 cycles with sticky loss. Before the change, 11
       glitches.
   * - R21
     - A lock window ending in a run of 9 to 11 passes and the run goes on through the count wait,
       so LOCK is entered and dropped 1 to 3 cycles later.
     - Lock output pulses
     - The sign rules keep running through the count wait.
     - Case r21_window_run: runs of 9, 10 and 11 that go on never lock, the same runs ending at
       the window's end lock 4 signs later.
   * - R22
     - A 2 us dropout in ACQUIRE or TRACK: LOCK came 123 to 741 cycles after the return.
     - Risks relock and cold lock
     - A returning reference in TRACK and LOCK starts the relock ladder, with I restored to its
       value at the start of the run in progress.
     - Cases r22_dropout_track (59 to 97 cycles, limit 100; 207 to 581 before) and
       r22_dropout_track_entry (dropouts in the first cycles of TRACK, I about 1 LSB off, 60 to 89
       cycles; 102 before the restore, ``doc/notes/logic-relock-track-entry.md``).
   * - R23
     - The reference is lost, then fmon stops: the band search waits for ever.
     - A state waits for ever
     - ref_back is a one-cycle event, and a stopped fmon reaches the missing-count timeout and FAIL.
     - Case r23_fmon_stop: FAIL 2648 cycles after the return from LOCK and 173 from the band search.
   * - R24
     - fmon 1.2 % high with lock-like signs: the monitor's verdict arrives one cycle after lock
       and drops it.
     - Lock output pulses
     - A passing lock window waits for a monitor verdict already in flight.
     - Case r24_monitor_verdict: no lock at any of 9 placements from the monitor window's last
       cycle to 4 cycles past its verdict (lock high for 5 cycles before). A window that passes
       earlier in the monitor window still locks and is dropped by the verdict up to 64 cycles
       later. That case is open and listed in ``signoff/pending``.
   * - R25
     - model_agreement compared the first rise of lock, which moves in steps of a lock window; the
       clean-clone CI run of cc11d3f missed it at tt (101.5 model against 65.5 transistor cycles).
     - The binding agreement row says nothing about settling
     - Settling from the phase error at every reference edge against a band of the transistor
       run's TIE about each run's locked median, the rms difference over 100 cycles and the first
       pass printed. Three differences of the model passes were mended: the fine path's lag, the
       behavioural detector's marker left behind when the reference moved, and the detector
       bench's decision point in place of the loop's.
     - Not met. Model passes rerun on the transistor waveforms of that CI run: 38 against 24 cycles
       at tt (58.3 %), 22 against 18 at ss (22.2 %), 57 against 57 at ff (0 %); rms difference 20.7,
       23.9 and 17.8 ps, from 25.3, 25.4 and 36.0 (``doc/notes/model-fine-lag.md``); the CI run of
       72e87e3 gave the same settle_error_pct. After those three attempts the runs still part on
       one sign read differently near the decision point, where the transistor run carries an
       edge-to-edge residual of about 1.2 ps rms that the model lacks, so the row stands in
       ``signoff/pending`` with its figures.
   * - R29
     - The 300 ps step was set at the reference source, before the kit buffer, so the detector saw
       about 170 ps at tt and 100 ps at ss.
     - Lock rows judged from a smaller step
     - The loop bench measures the buffer's delay in the pause before the shift and sets the step
       at the detector's inputs. It fails unless start_phase_error_ps is within 10 ps of 300.
     - Loop bench at every corner, start_phase_error_ps 299.39 ps at tt
       (``signoff sim signoff/hasten.toml loop --corner tt``, schematic), and
       ``tests/test_loop_bench.py``.
   * - R30
     - Band tables were read 1.4 to 6 ns after a band change, before the plates switched off had
       settled, so they read slow by about 2 LSB a unit and the overlap read high.
     - Overlap and preset codes read optimistic
     - Each band is read in its own transient started from a 60 ns run with every plate off, in the
       DCO bench and in the loop's and the model's tables.
     - DCO bench at tt, ss and ff: band_overlap 46.0, 31.8 and 58.3 % (45.5, 32.7 and 57.8 %
       before), f_low and f_high within 0.3 MHz and 2 MHz of before. The loop's table at ss is
       within 0.01 % of 40 ns reference reads (``doc/notes/band-table-settling.md``).
   * - R31
     - TIE at 50 steps a DCO cycle was checked against 200 only at tt.
     - TIE figure's accuracy
     - The same runs at 200 steps from ACQUIRE on at ss and ff.
     - Runs at 200 steps a DCO cycle from ACQUIRE on against 50, from the same preset codes
       (``doc/notes/loop-bench-single-pass.md``): 19.4 against 20.3 ps at tt, 30.6 against 31.6
       ps at ss and 21.4 against 24.5 ps at ff. At ff the gap of 3.2 ps is over the 3 ps that
       lets 50 steps stand, and 200 steps there would take 128 CPU minutes, more than CI's 120
       minutes in all, so it stands in ``signoff/pending``.
   * - R32
     - Locked with I at 12.1, a relock reaches TRACK with I still inside 16 LSB of the end, and
       the 16-LSB rule steps the band and runs the cold ladder, 2.1 to 3.0 us.
     - Relock row missed in a state that LOCK allows
     - A relock keeps the 8-LSB bound until lock rises again.
     - Case r32_relock_held_near_ends: held codes 8.5 to 16 LSB from either end, 80 runs, 58 to 73
       cycles.
   * - R33
     - A dropout in ACQUIRE started the relock ladder from codes still 4 to 76 LSB off, taking
       124 to 392 cycles or timing out.
     - A hang-like wait
     - A return in ACQUIRE restarts the ladder that ACQUIRE began with, cold or preset, from the
       held band and I with I running.
     - Case r33_dropout_acquire: cold starts 13.3 to 15.3 us and preset starts 4.5 to 6.4 us
       against 20 us, no timeout (worst 28.8 us before).
   * - R34
     - Target 16.3 LSB from the end: I moves between 15.98 and 16.16, no window stays inside the
       bound, and the loop neither locks nor re-centres until the 2560-cycle timeout.
     - Relock about 60 us
     - The bound is judged on the edge that would assert lock (R19).
     - Case r19_recentre_bound: of the 24 starts, 11 re-centre once and the rest lock in place,
       all within 113 cycles.

Findings of the review of the landed lock repairs and the cost of CI
--------------------------------------------------------------------

A review of the landed lock repairs reran the logic cases of the earlier reviews with an edge log
of lock, sticky loss and the sequencer's states, wrote cases aimed at the relock rules, and tallied
CI's cost by bench. It found a relock rule that suits a returning reference but not a frequency
step (R37), two rows judged under an easier condition than they state (R38, R39), an agreement
figure partly fitted to what it judges (R40), and a CI run close to its limit (R41).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - Locked at 6.8 ps per LSB, a target step of 1 LSB drops lock by a run of 16, and the relock
       with I held through its ladder slips cycles until the acquisition timeout: LOCK 3110 cycles
       after the loss, through the band search. Steps of 1 to 24 LSB of either sign at 5.0, 6.8
       and 9.0 ps per LSB gave 82 to 3145 cycles, 34 of 144 through the band search (the cases
       below on the RTL of e90ac65).
     - Lock lost for 13 to 80 us after a supply or load step
     - Only a reference that returns in LOCK holds I through the relock ladder. After a loss by a
       run or by freq_fault, I runs from the first sign change, and a run of 16 after that change,
       with floor(I) plus and minus Kp both in range, enters the preset ladder (Kp = 32, Ki = 2)
       from the held codes. Entering the preset ladder on every such loss was tried and broke the
       phase-jump relock cases (``doc/notes/logic-relock-frequency-step.md``).
     - Cases r37_relock_rule, r37_step_relock and r37_step_large, and the project rows
       step_relock_cycles and step_band_searches: 150 steps relock in 79 to 162 cycles against
       1000, with no band search (``python3 tests/test_logic.py bench`` on 31607e5).
   * - R38
     - tracking_bandwidth is printed as met from one 20 ps tone on a noiseless loop. A noiseless
       model of the TRACK and LOCK rules gives 2.9, 6.0, 10.7 and 16.5 MHz at 20, 10, 5 and 2 ps
       peak (6.8 ps per LSB, peak gain 1.98 at 2 ps).
     - A binding row reads met under its easiest condition
     - None in the design yet. The row stays printed at 20 ps, the README's status column says
       "judged at 20 ps only", and ``signoff/pending`` lists tracking_bandwidth_amplitudes with
       these figures until the row is judged at four amplitudes with the loop's own jitter (R26).
     - Not covered yet: the pending entry tracking_bandwidth_amplitudes.
   * - R39
     - tie_window printed the constant 60 whenever the run lasted past the window's end, whether
       or not lock stayed high through it.
     - A row that cannot fail on its own
     - tie_cycles counts the reference edges of the window at which the co-simulated logic's lock
       output was high.
     - Loop bench (``benches/loop_figures.py``) and its tests with a lock trace high throughout
       (60), one that falls for 5 edges (55) and a missing trace (fails).
       ``signoff sim signoff/hasten.toml loop --corner tt`` on c45a946 counted 60 lock-high edges
       from the recorded lock output. No run yet has lock falling inside its window, so the row has
       been seen to pass only.
   * - R40
     - The loop bench's agreement passes took the model's decision point from the transistor run's
       own locked signs, so the comparison was partly fitted to what it judges.
     - The agreement figure is partly circular
     - The decision point comes from the detector bench with div2 and div678 driving the
       detector's divided-clock input as in the analog top. The transistor run's reading is printed
       beside it as a diagnostic only.
     - Loop bench. ``signoff sim signoff/hasten.toml loop`` gave a decision point of -16.7, -21.4
       and -11.8 ps at tt, ss and ff (the transistor runs read -21.6, -17.2 and +2.3 ps), and
       settle_error_pct 4.17 at tt on c45a946 (25 model against 24 transistor cycles), 22.22 at ss
       (22 against 18) and 3.51 at ff (59 against 57) on 153cff9. model_agreement stays in
       ``signoff/pending`` for ss.
   * - R41
     - The transistor loop took 37.2, 33.9 and 47.0 CPU minutes at tt, ss and ff in a clean-clone
       run, each over the 30 minutes a corner past which the specification's two-run form serves,
       and the ff loop bench set the run's critical path. The extracted core and the flow were
       still to come.
     - CI may pass its 120-minute refusal
     - CI stays under 90 minutes wall on 8 cores, with its wall and CPU minutes recorded at every
       landing. Where the extracted core pushes it past, the loop bench takes the two-run form at
       each corner whose transistor run passes 30 CPU minutes, and the full transistor run stays a
       make target with recorded results.
     - Clean-clone CI runs, recorded in the README. The run of 0819e9d on 8 cores with an empty
       HOME took 70 minutes wall and 338.2 CPU minutes, the flow bench included, and the loop
       bench's transistor runs took 30.5, 28.1 and 37.2 CPU minutes at tt, ss and ff. The two-run
       form is not needed while the whole run stays under 90 minutes. The run of c7beb48, the
       first with the extracted core in every bench (its parallel fingers folded by
       benches/fold.py), took 61 minutes wall and 314.0 CPU minutes, and the transistor runs 27.0,
       25.5 and 34.9 CPU minutes; the run of c130c00 took 60 minutes and 319.8 CPU minutes. On a
       host about three times slower a thread, the clean-clone run of 8dafeb6 took 130.6 minutes
       wall and 740 CPU minutes and its loop bench at ff passed 100 minutes, so since a1baf3e the
       loop bench takes the two-run form at every corner (``doc/notes/loop-two-runs.md``).
       Its first clean-clone run (a63e462, empty HOME, 8 cores) took 122 minutes wall and 692.7
       CPU minutes: the hasten spec stage 5370 s with every bench finished, the faults 1544 s. It
       ended SIGNOFF FAIL on lock_typical and lock_all_corners alone, from a rule of the run in
       lock that 34241c0 mends. The CI run of 9295df9 ran past its 7200 s (spec stage 5568 s). Since
       f38c1a1 the run in lock starts as soon as the tables are done, beside the block fits, and
       since 5197e74 its thread runs at a nice value 5 lower; that commit's clean-clone run took
       63.1 minutes wall and 385.1 CPU minutes (spec stage 2822 s, faults 800 s), under the 90.

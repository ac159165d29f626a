# Control logic

hasten_ctrl calibrates the DCO and closes the loop. A sequencer settles the bias, starts the loop filter from the preset codes or from a cold start, and steps it through gear shifts to TRACK and LOCK. The loop filter, the gear and lock logic and the sequencer run on the falling edge of clk_ref, so the sign that the detector samples on a rising edge reaches the fine code half a cycle later. The register port runs on the rising edge, and every crossing between the two edges is a plain half-cycle path on one clock. The lock check also counts fmon edges on clk_mon, which is asynchronous to clk_ref. That domain and rst_n are the only asynchronous inputs. rst_n goes through a two-flop synchroniser in each domain (asserted at once, released on a rising edge of that domain's clock).

The RTL is in rtl/: hasten_ctrl (top), hasten_reset_sync, hasten_regs (rising edge), on the falling edge hasten_sign_runs (sign history and run lengths), hasten_dlf (integrator, codes and gears), hasten_lock_detect (lock window, count check and loss) and hasten_seq (states, timeouts and status), and on clk_mon hasten_lock_count (fmon count over the lock window).

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | 50 MHz reference |
| rst_n | in | 1 | asynchronous active-low reset, released on the second rising edge of each clock |
| pd_sign | in | 1 | retimed detector sign, 1 when the divided clock is early (DCO fast), taken on the falling edge |
| clk_mon | in | 1 | fmon from the prescaler (the DCO divided by 8, 75 to 100 MHz in lock), counted over each lock window |
| reg_addr | in | 3 | register address |
| reg_wdata | in | 16 | write data |
| reg_we | in | 1 | write strobe, taken on the rising edge |
| reg_rdata | out | 16 | read data, combinational from reg_addr, with the live values as sampled on the last rising edge |
| band | out | 5 | coarse code (higher is slower) |
| fine | out | 8 | fine code (higher is slower) |
| nsel | out | 2 | divider select, 00, 01 and 10 for N = 12, 14 and 16 |
| bias_en | out | 1 | bias enable |
| lock | out | 1 | the sequencer is in LOCK, cleared at once by ref_lost |
| freq_fault | out | 1 | a kept 1024-cycle monitor window off 128N by more than the threshold; cleared by a good kept window or RESET |
| cal_fail | out | 1 | the sequencer is in FAIL |
| ref_lost | out | 1 | 32 fmon cycles without a reference edge, held until four reference edges have been seen again |

Every output except reg_rdata comes from a flop. The live values that a read shows (band, floor(I), state and status, the monitor's count) are sampled on the rising edge first, because most of them change on the falling edge and would otherwise reach the bus in half a cycle (doc/notes/flow-slow-corner-setup.md). Lock has its own flop, cleared at once by the registered ref_lost and released through a clk_ref reset synchroniser, because the sequencer's clock is the reference that has stopped. ref_lost is held until the watchdog has seen four reference edges again, which is at least three clk_ref periods, and the same loss reaches the sequencer as a toggle that it acts on within three falling edges of the return. So the sequencer has left LOCK, with sticky loss set, before lock can be released (three edges before it in the behavioural loop), and a pulse of ref_lost shorter than a clk_ref period can no longer clear lock without the sequencer seeing it (R20). The co-simulation wrapper reads three more signals through the hierarchy of hasten_ctrl: `state` (3 bits), `integrator` (16 bits, 8.8) and `sign_sampled` (the sign registered on the falling edge).

## Registers

| Addr | Name | Bits | Field | Reset |
|---|---|---|---|---|
| 0 | CTRL | 0 | enable | 0 |
| | | 1 | preset | 0 |
| | | 3:2 | nsel | 10 |
| | | 4 | restart, reads 0 | 0 |
| | | 13:8 | BIAS_SETTLE length in units of 8 cycles, 4 to 63 (32 to 504 cycles) | 10 (80 cycles, 1.6 us) |
| 1 | GAIN_ACQ | 3:0 | log2 Kp at a cold start | 7 |
| | | 7:4 | Ki at a cold start, 2^(x-8) LSB | 11 |
| | | 11:8 | log2 Kp at a relock | 7 |
| | | 15:12 | log2 Kp at a preset start (Ki follows, see below) | 5 |
| 2 | GAIN_TRK | 3:0 | log2 Kp in TRACK, 0 to 6 | 0 |
| | | 7:4 | Ki in TRACK and in a relock, 2^(x-8) LSB, 0 to 10 | 4 |
| 3 | GEAR | 2:0 | sign changes a cold-rule gear shift | 2 |
| | | 7:3 | lock window minus one | 31 |
| | | 11:8 | least sign changes in the window | 3 |
| | | 15:12 | loss run / 2, 0 turns the loss check off | 8 |
| 4 | CODES | 4:0 | band (reads the live band) | 16 |
| | | 12:5 | fine (reads floor(I)) | 128 |
| 5 | MON_COUNT | 7:0 | fmon count of the last whole lock window | 0 |
| 6 | MON_THR | 15:0 | read back, unused | 0 |
| 7 | STATUS | 2:0 | state | 0 |
| | | 3 | lock | 0 |
| | | 4 | sticky loss | 0 |
| | | 5 | freq_fault | 0 |
| | | 6 | cal_fail | 0 |
| | | 7 | ref_lost | 0 |
| | | 8 | the last CTRL write had an illegal settle count | 0 |
| | | 9 | a band-search restart was taken since RESET | 0 |
| | | 14:10 | refused writes, see below | 0 |

A write of CTRL with bit 4 set gives a restart pulse of one cycle. A CTRL write whose settle count is below 4 (fewer than the 32 cycles that the bias block alone needs) takes its other fields but keeps the old count, and sets STATUS bit 8. The next CTRL write with a legal count clears it. So a CTRL write that leaves bits 13:8 at zero keeps the count in place and is flagged. The count is read at every cycle of BIAS_SETTLE, and the state ends once the count is reached or passed, so a write during BIAS_SETTLE can shorten it but never strand it.

Reading CODES returns floor(I) rather than the live fine code, so a value read in LOCK can be written back as the preset codes of a later start. The run of equal signs that forbids lock (RUN_LIMIT, 12) and the runs of one in a row that mark the detector's false point, for the gear rule (GEAR_ONES_LIMIT, 4) and for the lock window (LOCK_ONES_LIMIT, 16), are parameters of hasten_ctrl.

## States

| Code | State | Codes and gains | Leaves for |
|---|---|---|---|
| 0 | RESET | band from CODES, fine from CODES in preset mode, else 128, I = fine.0 | BIAS_SETTLE when enabled |
| 1 | BIAS_SETTLE | as in RESET, bias_en = 1 from here on | after 8 x CTRL[13:8] cycles, ACQUIRE with preset, else BAND_SEARCH |
| 2 | BAND_SEARCH | fine = 128, band bits MSB first, each after a 4-cycle wait and a 64-cycle fmon count against 8N, then the nearer bracketing band (rtl/hasten_band_search.sv); a count that does not return in 16 cycles fails the search | ACQUIRE (cold start), or the retry and FAIL |
| 3 | ACQUIRE | fine = floor(I) + Kp*s, clamped to 0 to 255 (a relock steps the band instead, see below) | TRACK at the gear shift that reaches the TRACK gains, ACQUIRE again on a returning reference (the ladder it began with) or, in a relock after a loss, on a run of 16 (the preset ladder), BAND_SEARCH or FAIL on a timeout |
| 4 | TRACK | fine = floor(I) + 1 when the sign is 1, else floor(I) | LOCK when a window and its count pass, ACQUIRE on a loss (one gear back), a returning reference (relock) or a re-centring, BAND_SEARCH or FAIL on a timeout |
| 5 | LOCK | as in TRACK | ACQUIRE on a loss, a frequency fault or a returning reference (relock) or on a re-centring, BAND_SEARCH or FAIL on a rail timeout |
| 6 | FAIL | codes held, cal_fail = 1 | RESET on a restart |

Clearing CTRL.enable or writing a restart returns the sequencer to RESET from any state, and it stays there for one cycle when enable is still set. N is taken from CTRL.nsel only in RESET, so a new nsel takes effect at a restart, and the divider select and the targets of the monitor, the lock window and the band search all follow the one nsel register and change on the same edge. Sticky loss, cal_fail, the retry and STATUS bit 9 clear in RESET. Sticky loss sets whenever LOCK is left for any state but RESET.

No state waits for ever. BIAS_SETTLE and BAND_SEARCH have fixed lengths, ACQUIRE and TRACK end in the acquisition timeout, LOCK ends only on a loss, a re-centring or a rail, and FAIL waits for a restart by design.

## Loop filter and gears

The integrator I is 8.8 fixed point, clamped to 0 to 255 + 255/256, and moves by Ki*s on every falling edge in ACQUIRE, TRACK and LOCK, with s = +1 when the sign is 1 and -1 otherwise. The fine code is computed from the updated integrator, so both take the same sample. In TRACK with a Kp other than 1 the two codes are floor(I) + Kp and floor(I) + 1 - Kp, which is the bracketing pair at Kp = 1.

Three kinds of start follow the cold gear rule, in which both Kp and Ki halve at every gear shift and I runs from the first cycle.

- A cold start (after BAND_SEARCH) begins at Kp = 128 and Ki = 8 LSB.
- A preset start begins two gears down the same ladder, at Kp = 32 and Ki = 2 LSB. Its Kp comes from GAIN_ACQ[15:12], and its Ki is the cold Ki halved as many times as the cold Kp is halved to reach it, so it needs no field of its own.
- A re-centring start begins at Kp = 128 and Ki = 8 LSB from fine = 128 on the adjacent band (see below).

Each sign change that ends a run of two or more equal signs counts toward a gear shift, and two of them shift the gear. Four runs of one in a row clear the count, because signs that alternate every cycle mark the detector's false point, while a single run of one (which true lock shows) clears nothing. The lock window has its own, longer limit (see below), since the gear rule only acts while the gains are still large. The shift that reaches Kp = 1 loads both gains from GAIN_TRK and enters TRACK. That is the seventh shift of a cold start and the fifth of a preset start.

A relock begins at Kp = 128 (GAIN_ACQ[11:8]) and Ki = 1/16 (GAIN_TRK). Every sign change that ends a run of two or more then halves Kp alone, and the shift that reaches the TRACK Kp loads GAIN_TRK and enters TRACK. How I moves on that ladder depends on what started it.

- A reference that returns in LOCK returns I to its value at the start of the run in progress and holds it through the whole ladder. The held code was on frequency, and the relock only has to pull in the phase that the dropout left. The signs of that pull-in follow the phase error, and when the ladder integrated them after the first change, I reached TRACK up to half an LSB off and the first lock window could fail on a run of 12 (design note Relock that integrated its pull-in).
- A loss by a run of 16 or by freq_fault means that the frequency has moved, so I is returned to its value at the start of the losing run and frozen only until the first sign change, then runs at Ki = 1/16. When the held ladder also followed these losses, a step of the target by 1 LSB at 6.8 ps per LSB took 3110 cycles and the band search to relock (R37).
- If that relock sees a run of 16 after its first change, while floor(I) + Kp and floor(I) - Kp both lie in the fine range, the frequency error exceeds Kp, and at 16 cycles an LSB the ladder's Ki would not catch up before the timeout. The relock then enters the preset ladder (Kp = 32, Ki = 2, the cold gear rule, I running) from the band and I it has. A clamped side's runs are long for want of step alone, so they do not count (design note Relock after a frequency step).
- A reference that returns in TRACK starts the relock too, since after a dropout the phase can be anywhere (R22), and returns I to the start of the run in progress, because the cycles between the return and ref_back integrate the phase that the dropout left and not a frequency error. I is held only until the first sign change there, because it may still be settling. With I kept as it was, a dropout in the first cycles of TRACK relocked in up to 102 cycles (design note Relock from the first cycles of TRACK).

Every relock except the held one also holds I while floor(I) + Kp or floor(I) - Kp is out of range (see Relock near the ends of the fine range). A return in ACQUIRE during a held relock ladder starts it again still held.

A reference that returns in ACQUIRE starts the ladder that ACQUIRE began with again, from the held band and I and with its own gains: the cold gains after a cold start or a re-centring, the preset gains after a preset start or after a relock that has entered the preset ladder, and the relock ladder after a relock or a step back from TRACK, whose codes are those of TRACK. Early in a cold or preset start the codes can be 40 LSB or more off frequency, where the relock's frozen integrator would take hundreds of cycles or time out (R33). The return takes precedence over the gear shift to TRACK on the same edge, so it is never lost.

## Lock, loss and re-centring

In TRACK the signs are cut into windows of 32 cycles, the first starting on the second cycle of TRACK. A window level, registered on the falling edge, is high for exactly those 32 cycles and then low while the fmon count of the window comes back. hasten_lock_count brings the level into the clk_mon domain through two flops, counts clk_mon edges while the synchronised level is high, holds the count when it falls and flips a done toggle. The toggle returns to the clk_ref domain through two flops, and the held count is read on the cycle that the toggle is seen, when it has been still for at least a reference cycle. Both ends of the window see the same synchroniser, so the count is within one edge of the true one. In the behavioural loop at 100 MHz the count arrives 3 cycles after the window ends.

A window enters LOCK when its count arrives if it held at least 3 sign changes, no run of 12 equal signs and no sixteenth run of one in a row, and its count is within one edge of 4N (48, 56 or 64 for nsel 00, 01 and 10, none for 11). A loop that slips cycles a few percent off frequency gives runs of 2 to 11, which pass every sign rule, and the count is what refuses it. A count that has not arrived 16 cycles after the window ends is given up, and the next window starts, so a stopped fmon keeps the loop in TRACK until the timeout.

The sign rules keep running through the count wait, and the edge on which the count arrives must itself hold no run of 12 and no sixteenth run of one in a row. A window that ends in a run of 9 to 11 which goes on through the wait is refused, where it once entered LOCK with a run of 13 to 15 and lost it 1 to 3 cycles later (R21). The frequency monitor can also hold the window. From the last cycle of a monitor window until its verdict, a passing count waits for that verdict (4 cycles in the behavioural loop), and LOCK is entered on the verdict's edge unless the verdict is outside the threshold. So a loop whose fmon is 1.2 % off, which the lock window's one edge in 64 lets through, no longer enters LOCK a few cycles before the fault that drops it (R24). A lock window that passes earlier in a monitor window still enters LOCK, and the verdict drops it when it comes (see the open points below).

The chain of runs of one is counted across window boundaries, so a run that started in the previous window counts in full. At the false point the signs alternate on every cycle, which gives 30 runs of one in a row inside every window, and the limit of 16 refuses that in the first half of each window. True lock gives chains too, because the target can sit close to half an LSB between two codes, where the limit cycle alternates the codes nearly every cycle and any timing noise at the detector breaks the pattern up at random. The first limit of 4 came from the design review, which worked with a full cycle of latency and no noise. In the model bench, with the target half an LSB between codes, chains of 4 and 5 came about every 20 cycles in TRACK, so nearly every window was refused and the relock at ss missed 2 us (design note Relock past 2 us with the target half an LSB between codes).

We set the limit from the sign statistics of the behavioural loop, with `+case=ones_stats` in the logic bench. It locks from a preset start at 32 target positions from 120 to 120.969 in steps of 1/32 LSB (120.5 among them), at 5 and 10 ps per LSB (the smallest and largest fine gains of the bench), and records the next 6000 signs in TRACK and LOCK. It does so without noise and with Gaussian timing noise of 2 and 4.2 ps rms on the sample alone, from the named seed SEED_SQRT2_FRACTION in tests/logic/loop_model.sv. 4.2 ps is the random-jitter estimate at ss on the phase-noise page. The results below come from `python3 tests/test_logic.py bench` (Verilator 5.046, behavioural loop, not the schematic).

| Sample noise (ps rms) | Longest chain, any position | Longest chain at 120.5 | Chains of 4 or more | Chains of 8 or more | Signs recorded |
|---|---|---|---|---|---|
| 0 | 1 | 0 | 0 | 0 | 384000 |
| 2.0 | 11 | 11 | 786 | 16 | 384000 |
| 4.2 | 11 | 10 | 1538 | 36 | 384000 |

Without noise the limit cycle never holds two runs of one in a row, at 120.5 included. With noise the count of chains roughly halves for every run of one added, and no chain of 12 or more was seen. When the generator carried on from the cases before it instead of restarting from its seed, the same sweep gave a longest chain of 13, so the figure moves by a couple of runs with the noise sequence. A limit of 16 leaves 3 to 5 runs of margin above true lock and sits 14 runs below the 30 that every window holds at the false point. The gear rule keeps 4, because these chains occur in TRACK and LOCK, where it does not act, and the relock ladder halves Kp on long runs without it.

The chains in the model bench are far denser than in the behavioural loop with noise, and their cause in the model was not traced here. The case r4_half_lsb plays the runs that the model's slow relock showed (3 3 1 1 2 2 1 1 1 1 1 2 2 1 1 1, repeated) in TRACK. Every window of that pattern holds a chain of 5, so it never locks under a limit of 4 (checked on a copy of the RTL with the old value) and locks after 37 signs under 16. With the new limit the model bench at ss (`signoff sim signoff/hasten.toml model --corner ss`, schematic blocks) gave relock_us = 1.93, with 143 of its 144 relocks within 1.51 us.

A run of 16 equal signs (runs that started earlier count in full) is a loss. In LOCK it starts the relock above. In TRACK before lock it only steps the loop back one gear, to ACQUIRE at Kp = 2 and Ki = 1/8 under the cold gear rule with I kept, because a restart at Kp = 128 would kick the fine code by 128 LSB and the phase by hundreds of ps while I may still be catching up with a drifting target.

The integrator is kept inside the fine range by a re-centre bound, 16 LSB on the edge where a lock window passes in TRACK and 8 LSB on every cycle of LOCK. floor(I) past the bound steps the band one code towards that end (I near 255 goes to band + 1, since a higher code is slower) and starts ACQUIRE again at Kp = 128 from fine = 128, in place of LOCK in TRACK and dropping lock in LOCK. The bound is judged on that one edge, because bracketing parks I on the nearest integer, and at a target 16.3 LSB from an end I dips below 16 on about one cycle in five, so a bound held through the whole window would neither lock nor re-centre (R34). In LOCK the bound of 8 keeps a loop that settled just inside 16 from re-centring the cycle after lock rose (R19). A relock keeps the bound of 8 until lock rises again, so a loop locked 12 LSB from an end relocks in place instead of re-centring at the end of the relock and starting again from fine 128 (R32). With the bands overlapping by 30 % or more the target then lies well inside the new band. No step is made below band 0 or above band 31, and there the rail and timeout rules decide. The check waits for a passing window rather than acting on entry to TRACK, because with a stuck tune node I can reach an end while the loop tracks nothing, and the band step would then move the DCO 5.5 % further off (design note Monitor: a fine code stuck 0.8 % off was flagged). It costs one lock window, about 35 cycles, on a start that re-centres.

One point is open. A lock window that passes before a monitor window ends, with fmon 1.2 % off, still enters LOCK, and the verdict drops it up to 64 cycles later, which the lock checker would count. The lock window's count can't see 1.2 % and the monitor's verdict comes only at its window's end, so no rule of the plan refuses it, and r24_monitor_verdict places the count only from the monitor window's last cycle on.

## Timeouts and FAIL

The acquisition time runs through ACQUIRE and TRACK and starts again only from a new start or from LOCK, so a loop that moves between ACQUIRE and TRACK still times out. A loop that has not reached LOCK within 2560 cycles of entering ACQUIRE restarts through BAND_SEARCH. That is longer than two 1024-cycle monitor windows, so the window that a frequency fault needs is judged before a restart discards it. An integrator at either clamp value on 256 falling edges in a row in ACQUIRE, TRACK or LOCK restarts the same way (a normal cold start at the smallest fine gain holds a rail for up to 69 cycles). The first timeout of either kind restarts through BAND_SEARCH and sets STATUS bit 9, and the second one ends in FAIL with cal_fail. The retry is cleared in RESET and when LOCK is reached, so a loop that has locked gets one band-search restart again after a later loss.

## Relock near the ends of the fine range

A relock has four more rules, which matter when the held code is near an end of the fine range and floor(I) + Kp*s clamps there.

- A loss from LOCK returns I to its value at the start of the losing run, and a reference that returns in TRACK or LOCK returns it to the start of the run in progress. A loss from TRACK keeps I, because it may still be settling there.
- While Kp is 64 or more and the fine code would clamp at 255 (or 0), the band is set one code slower (or faster) than the held band and the fine code to floor(I). A band step of about 5.5 % of f (about 120 LSB) then stands in for the proportional step. The band returns to the held band on the first cycle where the code does not clamp, normally at the first sign change. No step is made above band 31 or below band 0.
- On band 31 (or 0), where no band is left, while I is frozen and less than half of Kp lies between floor(I) and 255 (or 0) in the direction of the step, the fine code goes to the other end of its range, 0 (or 255). The divided clock then slips a cycle through the detector's false point instead of creeping back at the few LSB that are left. The sign change at the false point is no crossing of the target, so it leaves Kp and the frozen I as they are, and the ladder goes on from the next change. With half of Kp or more left, the clamped step is as fast as the slip with the overshoot that follows it, and the code clamps as before.
- After the first sign change I is held on every cycle where floor(I) + Kp or floor(I) - Kp lies outside 0 to 255 (in every relock but the held one). The clamped side's step is short, so its runs are long and would wind I up before TRACK, and for the same reason they never send the relock to the preset ladder.

The band step acts like the proportional term only. I is never adjusted for it and stays a fine code of the held band, so nothing needs to be undone when the band returns.

## Timing

The path from pd_sign to the fine, band and integrator flops has 7 ns (the sign is valid 3 ns after the rising edge and taken on the falling one). That is too short for the integrator sum, the fine sum and its clamps, the gear logic and the sequencer's next state in series at ss, so hasten_sign_runs, hasten_dlf, hasten_lock_detect and hasten_seq compute every sign-dependent event and next state for both values of the sign from registered state, and pd_sign only selects between the two at the registers. The cycle behaviour is unchanged, and the logic bench gives the same figures as before (doc/notes/flow-slow-corner-setup.md). The register fields reach the falling-edge logic, and the falling-edge state reaches STATUS, through half-cycle paths of 10 ns. hasten_lock_count is a synchroniser, an 8-bit saturating counter and a hold register on clk_mon, timed at 125 MHz. The paths from the window level to its first synchroniser flop, from the done toggle to its first flop, from the loss toggle of the watchdog to its first clk_ref flop and from the held count to the compare are asynchronous and must be declared so in the flow's constraints (the count is qualified by the synchronised toggle).

## Tests

The testbench tests/logic/loop_tb.sv closes hasten_ctrl around a behavioural loop (tests/logic/loop_model.sv), or feeds it recorded sign patterns. The loop has a phase-accumulator DCO, linear in both codes with 9 ps of phase per fine LSB per reference cycle unless a case says otherwise, a band step worth 122 fine LSB (5.5 % of f), and an ideal detector that samples the divided clock with the reference edge and presents the sign 3 ns later. The DCO's frequency changes only when the codes do, on the falling edge, so the one-cycle sampling and the half-cycle update are those of the circuit. The model also gives fmon, the DCO divided by 8, with edges kept in real time from the DCO's frequency and N. In pattern mode fmon runs exactly at N/8 of the reference, and a case can offset or stop it, or delay its next edge once to move its phase on the reference. The target can drift by a set number of LSB a cycle, and the sample can carry Gaussian timing noise from a named seed (off unless a case sets it). tests/logic/reset_tb.sv counts unknown bits among the 148 output bits (every output port and reg_rdata at all eight addresses) at 11 points: with reset asserted before the first clock edge, with the reference running, with both clocks running, after the release, in LOCK after a cold start through the band search, after a judged monitor window, with freq_fault set by a threshold of one edge, after refused writes to CTRL, GAIN_ACQ, GEAR, MON_THR and GAIN_TRK, with the reference stopped until ref_lost, after it returns and after a restart. A sequence that misses one of those states prints FAIL and no unknown_outputs figure.

`python3 -m pytest -q tests/test_logic.py` builds the loop testbench with Verilator (`verilator --binary --timing`, or Icarus with HASTEN_LOGIC_SIM=icarus) and the reset test with Icarus in a temporary folder, and also runs `verilator --lint-only -Wall` and Yosys (`read_slang`, then `synth -top hasten_ctrl`). `python3 tests/test_logic.py bench` prints the figures cases, failures, listed_misses, cal_fail_cases, lock_glitches, tie_pp_worst_ps, preset_lock_worst_cycles, step_relock_worst_cycles, step_band_searches, ones_chain_worst, ones_chain_half_lsb, ones_chain_false_point_window and lock_ones_limit (a listed miss is a failing case kept in the bench and counted apart from failures), and `python3 tests/test_logic.py reset` prints unknown_outputs.

A lock checker watches lock through every case. It counts a rise of lock followed by a fall within 64 reference cycles, a fall of lock after which the sequencer is still in LOCK on that falling edge, a fall without sticky loss set, and a fall by ref_lost while the reference is stopped that lock rises from again before the sequencer has left LOCK. Falls in reset or into RESET (a restart or enable cleared) are not counted. Each count prints a `lock glitch:` line, a case with one fails, and the bench prints the total as lock_glitches, which test_logic.py checks against the lines. A case that changes the loop once it has locked (a phase step, a dropout, a stuck code) first holds lock for the checker's 64 cycles, so the checker judges the logic and not the timing of the stimulus.

The results below are from the RTL of 31607e5 in the behavioural loop, made by `python3 tests/test_logic.py bench` (Verilator 5.046, 58 CPU seconds), which gave cases = 47, failures = 0, listed_misses = 0, cal_fail_cases = 9, lock_glitches = 0, tie_pp_worst_ps = 31.3, preset_lock_worst_cycles = 121, step_relock_worst_cycles = 162, step_band_searches = 0, ones_chain_worst = 11, ones_chain_half_lsb = 11, ones_chain_false_point_window = 30 and lock_ones_limit = 16. Cycle counts are reference cycles.

| Case | Finding | What is checked | Result |
|---|---|---|---|
| r1_cold_start | R1 | cold start at +-0.5 % with four start phases passes BAND_SEARCH, shifts 7 times, reaches TRACK and LOCK, and holds lock for 1000 cycles | pass, TRACK at cycle 509 to 545, LOCK at 565 to 586 (the band search included) |
| r1_capture_range | R1 | cold starts from fine 128 at offsets of 0.5 % to 5 % of either sign and four start phases all lock, with the mean of I over 2000 locked cycles within 0.5 LSB of the target on the band in use | pass, LOCK by cycle 608, mean I within 0.38 LSB, 18 of 48 starts locked on the next band |
| r1_gear_rule | R1 | a long run followed by four runs of one never shifts, three runs of one or a single one still shift to TRACK in 7 shifts | pass |
| r2_track_gains | R2 | Kp 2 and Ki 1/8 just before TRACK, Kp 1 and Ki 1/16 on entry, and Ki 1/32 on entry when GAIN_TRK says so | pass |
| r3_bracketing | R3 | over 2000 cycles in lock the code is floor(I) + sign on every cycle, both codes occur, and fine changes only on the falling edge | pass |
| r3_tie_sweep | R3 | 24 sub-LSB positions at 8.75 and 10 ps per LSB, all locked without a drop, TIE at most 50 ps | pass, worst 31.3 ps |
| r4_false_point | R4 | alternating signs from a cold start, from a preset start and in TRACK give no shift, no TRACK and no lock in 2000 cycles | pass |
| r4_true_lock | R4 | the recorded lock pattern with three isolated runs of one in 48 signs locks at the end of the first window and its count, a run of 11 in every window locks, a run of 12 in every window never does | pass, LOCK 36 signs after TRACK entry |
| r4_half_lsb | R4 | the runs of the model's slow relock at half an LSB, repeated in TRACK, lock within 200 signs and hold for the rest of 1400; the closed loop with the target at 120.5, at 5 and 10 ps per LSB, with no noise and with 4.2 ps of sample noise, locks and holds 2000 cycles | pass, LOCK after 37 signs, closed loop LOCK at cycle 93 to 117 |
| r4_loss | R4, R18 | lock holds through 15 equal signs and drops on the 16th, sticky loss sets, survives the relock and clears on a restart; in TRACK before lock the 16th sign steps back to Kp 2 and Ki 1/8 with I kept and no sticky loss, and one shift returns to TRACK | pass |
| r5_relock_rule | R5, R37 | after a loss by a run Kp 128, Ki 1/16, I back at its value before the losing run and frozen, the ladder not held, fine = floor(I) +- 128 (or floor(I) on the adjacent band where that clamps) for 20 cycles, the first change halves Kp and moves I by one Ki step, runs of one leave Kp alone, the seventh halving enters TRACK | pass |
| r5_relock_loop | R5 | phase steps at 8 points across a period in lock all lose lock and relock, I within 1 LSB of its held value | pass, worst 76 cycles |
| r5_relock_clamp | R5, S3, R16 | held I near 239.4, 230.4, 16.6 and 25.6 (locked 4 LSB further in, then the target drifts out), phase jumps of 7, 8, 9 and 9.9 ns early and late: relock through the loss path within 100 cycles of the jump, the band off by at most one code towards the clamped end with fine = floor(I), I held while floor(I) +- Kp leaves the range, band and I restored | pass, worst 86 cycles |
| preset_path | R11, R12 | preset codes written through the port, the reset settle count (80 cycles of BIAS_SETTLE with bias_en), no BAND_SEARCH, ACQUIRE at Kp 32 and Ki 2 with I running, TRACK and LOCK, STATUS and CODES read back | pass, TRACK 74 and LOCK 111 cycles after ACQUIRE |
| fail_rail | R11 | a stuck sign of either polarity holds I at a rail, the 256th cycle there restarts through BAND_SEARCH, the next 256 end in FAIL with cal_fail and STATUS bit 9, codes are held, and a restart clears it | pass |
| fail_out_of_range | R15, R16 | targets beyond the fine range from cold and preset starts never lock off frequency (more than 3 LSB); on band 0 and 31 they end in FAIL, on band 16 they end in FAIL or lock on frequency on the next band after re-centring | pass, 4 in FAIL at cycle 5511 to 6042, 6 locked on frequency on band 14, 15, 17 or 18 |
| restart_nsel | | nsel is taken in RESET only, a restart spends one cycle in RESET with bias_en low, clearing enable returns to RESET | pass |
| r11_preset_lock | R11 | preset codes 2.3 to 24 LSB off of either sign at 5.0 and 7.75 ps per LSB, 300 ps early or late at the first cycle of ACQUIRE, each locks within 200 cycles with no restart, relock or re-centring and holds lock with mean I within 0.5 LSB | pass, 61 to 121 cycles (worst at 5.0 ps per LSB, preset 24 LSB above the target) |
| r11_acquire_timeout | R11 | a relock with the old preset rule (Kp 8 through GAIN_ACQ, I frozen) 8.4 LSB off at 6.8 ps per LSB stays frozen, restarts through BAND_SEARCH 2560 cycles after the loss and locks from the cold start; alternating signs from a preset start restart once and end in FAIL 2560 cycles later | pass, LOCK 527 cycles after the restart (the band search included) |
| r12_settle_count | R12 | CTRL[13:8] reads 10 after reset and gives 80 cycles of BIAS_SETTLE, 63 gives 504 and 4 gives 32, writes of 0, 1 and 3 are refused with STATUS bit 8 and leave the old count | pass |
| r15_lock_count | R15 | the recorded lock pattern in TRACK locks with fmon on frequency at N = 12, 14 and 16 and 0.8 % off; it never locks with fmon 3.5 % off either way, at the rate of N = 16 while N = 12 is set, or stopped, and the windows go on; MON_COUNT reads the count | pass, counts 48, 56, 64 on frequency, 62 and 66 at -3.5 and +3.5 % |
| r15_band_off | R15 | preset codes one band off (122 LSB at 9 ps per LSB, 150 LSB at 6.8 ps per LSB, both signs) never assert lock off frequency and end locked on frequency or in FAIL | pass, all four locked on the right band after the timeout restart (cycle 3952 to 3988) |
| r16_recentre | R16 | preset codes 250, 241, 6 and 14 on band 16 re-centre once onto band 17 or 15 and lock there; 250 on band 31 and 6 on band 0 do not move and lock in place | pass, LOCK 137 to 199 cycles after ACQUIRE after re-centring, 83 and 124 in place |
| r16_relock_outer_band | R16 | on band 31 with I held at 240.35 and on band 0 at 15.65, where no band is left for re-centring, phase steps at 16 points across a period relock within 100 cycles with the band and I kept | pass, 79 to 94 cycles on band 31 and 73 to 99 on band 0 |
| r18_track_drift | R18 | TRACK entered 2 LSB behind a target drifting 1 LSB a microsecond, both signs, locks without a relock or restart and never above Kp 2, and holds lock for 500 cycles | pass, one gear step back, LOCK at cycle 68 and 74 |
| band_search | | cold start through the band search at N = 12, 14 and 16 with the target on band 9 ends on band 9 within 450 cycles and locks | pass, 362 to 364 cycles, LOCK 94 to 98 cycles after ACQUIRE |
| s1_stuck_fine | S1, R14 | the fine code stuck 1.2 % off, both signs, with the whole sequencer, is flagged within two windows, and 0.8 % off is never flagged in eight | pass, flagged at cycle 880 and 880, 0.8 % not flagged (counts 2032 and 2065, both runs end in FAIL) |
| s2_ref_stop | S2 | the reference stopped for good drops lock within 400 ns with ref_lost; after a 2 us stop lock stays low through the dropout and returns within 100 cycles | pass, lock low 340 ns after the stop, relock 59 cycles after the return |
| s3_relock_held_ends | S3, R16 | I held at 239 (targets 239.354 and 239.15) and 16 (16.646 and 16.85) on band 16, a 2 us dropout: lock low within 400 ns with ref_lost, no lock in the dropout, and after the return at 16 phases across a period LOCK within 100 cycles with no band search or re-centring, the band moved by at most one code, band and I restored, no freq_fault, and lock held for 500 cycles | pass, 58 to 74 cycles from the return, lock low 340 ns after the stop |
| r17_ref_gap | R17 | reference gaps of 11, 14, 17 and 20 edges in lock discard one window each and raise no flag | pass |
| r15_ref_search | R15 | a reference lost for 2 us in the band search restarts the search, which locks on the right band with no flag | pass, LOCK 491 cycles after the return on band 12 |
| illegal_writes | | refused writes to CTRL, GAIN_ACQ, GEAR and MON_THR change nothing and set STATUS bits 10 to 13, and a legal write clears them | pass |
| r19_recentre_bound | R19, R34 | preset fine 10 or 245 on band 16 with the target 15.5, 15.75, 15.98, 16.1, 16.3 and 16.5 LSB from that end, at 8.2 and 5.0 ps per LSB with 300 ps of phase error: LOCK or a re-centring within 200 cycles of ACQUIRE, at most one re-centring, then lock held for 500 cycles with mean I within 0.5 LSB on band 16, or on band 15 or 17 after a re-centring | pass, 66 to 113 cycles; the review's case (preset 10, target 16.3, 8.2 ps) locks after 74 cycles in place and holds; 11 of 24 re-centre |
| r20_ref_gap_lock | R20 | reference gaps of 11 to 20 missed edges in LOCK at N = 16, each at fmon delays of 0, 2.5, 5 and 7.5 ns, and 15 missed edges (320 ns without a rising edge, where the watchdog's 32 fmon cycles end) with fmon 0 to 1.5 % fast during the gap in steps of 0.1 % at the same delays: a gap that sets ref_lost drops lock once, the sequencer leaves LOCK with sticky loss and lock returns within 100 cycles; a gap that does not leaves lock, the state and sticky loss alone | pass, gaps of 11 to 15 edges hold lock, 16 to 20 relock in 57 to 60 cycles, 18 of the 64 gaps at the watchdog's time set ref_lost and relock in 58 to 63 |
| r21_window_run | R21 | in TRACK, windows whose last signs are a run of 9, 10 or 11: going on to 16 through the count wait never locks and steps back a gear, ending at the window's end locks at the count | pass, no lock for the runs that go on, LOCK 4 signs after the window for those that end |
| r22_dropout_track | R22 | preset 127 with the target at 128.3, a 2 us dropout 1, 8, 16 and 28 cycles after TRACK entry at four return phases: the relock ladder starts at the return, no band search, LOCK within 100 cycles of the return | pass, 59 to 97 cycles |
| r22_dropout_track_entry | R22 | as r22_dropout_track from preset 124, where TRACK is entered with I about 1 LSB off, dropouts 1, 4, 7 and 10 cycles after TRACK entry | pass, 60 to 89 cycles |
| r33_dropout_acquire | R22, R33 | cold starts 0.5 % off and preset starts 20 LSB off, both signs, a 2 us dropout at five points from the second cycle of ACQUIRE to its third last (set from a run without the dropout) at two return phases: the ladder that ACQUIRE began with starts again (or the relock from TRACK where the last shift comes first), no band search or restart, LOCK within 20 us of the start | pass, cold 13.3 to 15.3 us, preset 4.5 to 6.4 us |
| r32_relock_held_near_ends | R32 | locked 14 LSB further in, then held at 8.5, 10.3, 12.1, 14.6 and 16.0 LSB from either end as the target drifts out, a 2 us dropout at eight return phases: LOCK within 100 cycles with no re-centring or band search, band and I restored | pass, 58 to 74 cycles |
| r37_relock_rule | R37 | pattern mode: after a loss by a run and the first change, a run of 16 enters the preset ladder (Kp 32, Ki 2) on its 16th sign with the band kept and I moving 2 LSB a cycle; fmon 1.5 % fast in LOCK drops lock by freq_fault into the relock ladder with I frozen and not held; a 2 us dropout in LOCK starts the held ladder, where I stays put through two sign changes | pass, the fault after 900 signs |
| r37_step_relock | R37 | locked at 128.354 on band 16, the target code steps by 1 to 24 LSB of either sign at 5.0, 6.8 and 9.0 ps per LSB: LOCK again within 1000 cycles of the loss (the cold-lock limit's 20 us), no band search, lock held for the next 1500 cycles on band 16 with mean I within 0.5 LSB of the new target | pass, 79 to 141 cycles (worst 137, 137 and 141 at the three gains), no band search, a step of 1 LSB down never drops lock |
| r37_step_large | R37 | as r37_step_relock, steps of 1.2 % of f of either sign (48, 35.3 and 26.7 LSB at the three gains) | pass, 162 and 129 cycles at 5.0, 110 and 146 at 6.8, 113 and 137 at 9.0 ps per LSB, no band search |
| r23_fmon_stop | R23 | the reference lost in LOCK and in the band search, fmon stopped 1 us later, the reference back after 2 us: FAIL with cal_fail, no lock | pass, FAIL 2648 cycles after the return from LOCK (acquisition timeout, then the band search's missing count) and 173 from the band search |
| r24_monitor_verdict | R24 | pattern mode, fmon 1.2 % high with the lock pattern, the first passing lock window's count placed at each cycle from the monitor window's last cycle to 4 cycles after its verdict: no lock, freq_fault set after the verdict | pass, no lock at any of the 9 placements (verdict 4 cycles after the window's last cycle) |
| gain_trk_refused | | GAIN_TRK writes with log2 Kp 7, Ki exponent 11 or bit 8 set are refused with STATUS bit 14 and leave the old value, a legal write (Kp 6, Ki 10) is taken and clears the bit | pass |
| nsel_at_restart | | N = 12 written in LOCK at N = 16 leaves nsel, the monitor's, lock window's and band search's targets and lock unchanged for 200 cycles; after a restart all four change on the same edge | pass, all on the first edge after the restart |
| ones_stats | R1, R4 | the sign statistics above; the chain counter is checked on known records first, and every position must record 6000 signs in TRACK and LOCK | pass, longest chain 11 in true lock, 30 a window at the false point |
| reset | | no unknown output bit in Icarus from reset through LOCK, a monitor window, a fault, refused writes, a reference stop and a restart | pass, unknown_outputs = 0 in 11 checks of 148 bits |
| lint, synthesis | | no Verilator warning with -Wall, Yosys synthesis without error | pass |

The RTL of commit 932a33d was also run in the transistor loop at tt with the RTL co-simulated (`signoff sim signoff/hasten.toml loop --corner tt`, schematic with estimated wire loads, 38.0 CPU minutes) and in the loop model at tt (`MODEL_JOBS=2 signoff sim signoff/hasten.toml model --corner tt`, 23.1 CPU minutes). The loop gave locked = 1, tie_pp_ps = 20.28, lock 63.5 cycles after the step and settle_error_pct = 3.149, and the model cold_lock_us = 11.7, relock_us = 1.47, bandwidth_mhz = 2.505, flag_windows = 1 and false_flags = 0, the same figures as the RTL before the change. With a return in TRACK restoring I, the loop model at tt (`MODEL_JOBS=1 signoff sim signoff/hasten.toml model --corner tt`, schematic blocks, 19.5 CPU minutes) gave cold_lock_us = 11.7, relock_us = 1.47, bandwidth_mhz = 2.505, flag_windows = 1 and false_flags = 0 again. The transistor loop was not run on that change. Neither the loop model nor the transistor loop was run on 31607e5.

The design notes Preset start that never left ACQUIRE, Target beyond the fine range and Relock with the fine code clamped describe the failures behind these rules, and Lock output that pulsed at mode changes and Relock from the first cycles of TRACK those behind the lock rules. `+case=relock_sweep` (run by name only, with +band_lsb, +lsb_ps and +band, and +level for one held code) prints the relock time over held codes from 17 to 238, four sub-LSB positions and 16 steps across a period. Its relock starts from a loss by a run, so it follows the ladder with I running after the first change. On 31607e5 with the defaults (band 16, 122 LSB, 9 ps per LSB) its worst relock was 116 cycles in 1216 runs, one of them over 100. While every loss held I through the ladder (e90ac65) the same sweep gave 90 cycles with none over 100. The 16 runs at code 238 with the target 0.9 LSB above it re-centred onto band 17 at their preset start and relocked there. On band 31 and 0, which re-centring can't leave, the slip through the false point gives a worst of 115 and 114 cycles over the same 1216 runs (`+band=31`, `+band=0`), with one run over 100 on band 31 and two on band 0 (103 and 95 on e90ac65). Held codes within 10 LSB of the outer end still relock slowly (107 cycles at 245 and 149 at 250 on band 31 with `+band=31 +level=250`, and 103 at 10 and 131 at 5 on band 0), for the cause given in the design note Relock with the fine code clamped.

## Band search, watchdog and monitor

The band search counts fmon in the clk_mon domain with a second copy of the lock-window counter, and a search that can't finish counts as a failed start, so it restarts once and then ends in FAIL. The watchdog (rtl/hasten_mon_count.sv) sees a clk_ref toggle through two flops and sets ref_lost after 32 fmon cycles without a change. Each such gap also flips a loss toggle, which crosses into the clk_ref domain through two flops. Its change is ref_back, a single cycle once the reference has returned, never a level. A reference that returns in LOCK or TRACK relocks, in ACQUIRE restarts its ladder, and in BIAS_SETTLE or the band search restarts the search. ref_lost itself falls only after four reference edges have been seen again. Since ref_back is an event, a reference that is lost while fmon then stops too (a supply event) no longer holds the band search idle: the search restarts once on the return, its count goes missing, and the sequencer ends in FAIL through the retry (R23). The monitor (rtl/hasten_monitor.sv) runs 1024-cycle windows back to back through ACQUIRE, TRACK and LOCK and drops a window cut short by leaving them or holding a reference gap of more than 4 fmon cycles. The threshold is MON_THR, or 1.25N edges when it is 0. A fault in LOCK relocks, and LOCK can't be entered while freq_fault is set. MON_COUNT reads the last window's count (bits 11:0) and its valid flag (bit 12).

Illegal writes change nothing and set a STATUS bit, which the next legal write to the same register clears.

| STATUS bit | Refused write |
|---|---|
| 8 | CTRL with a settle count under 4 |
| 10 | CTRL with nsel = 11 (the whole write is dropped) |
| 11 | GAIN_ACQ with a log2 Kp over 7, a Ki exponent over 11, a preset Kp above the cold Kp, or a preset Ki below 2^-8 |
| 12 | GEAR with a shift count of 0, a lock window other than 31, least changes of 0, or a loss run field of 1 to 6 (runs of 2 to 12, which the lock rule's run of 12 would cut short) |
| 13 | MON_THR above 255 |
| 14 | GAIN_TRK with a log2 Kp over 6 or a Ki exponent over 10, since a loss in TRACK steps back to one gear below (Kp and Ki doubled), which must stay in the legal range, or with bits 15:8 set |

The cases band_search, s1_stuck_fine, s2_ref_stop, s3_relock_held_ends, r17_ref_gap, r15_ref_search, r20_ref_gap_lock, r23_fmon_stop, r24_monitor_verdict, illegal_writes and gain_trk_refused in the table above cover this part. A 0.8 % stuck code was once flagged because re-centring moved the band of a loop that tracked nothing, which the design note Monitor: a fine code stuck 0.8 % off was flagged describes.

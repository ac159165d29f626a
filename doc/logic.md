# Control logic

hasten_ctrl calibrates the DCO and closes the loop. A sequencer settles the bias, starts the loop filter from the preset codes or from a cold start, and steps it through gear shifts to TRACK and LOCK. The loop filter, the gear and lock logic and the sequencer run on the falling edge of clk_ref, so the sign that the detector samples on a rising edge reaches the fine code half a cycle later. The register port runs on the rising edge. Every crossing between the two edges is a plain half-cycle path on one clock, and the only asynchronous input is rst_n, which goes through a two-flop synchroniser (asserted at once, released on a rising edge).

The RTL is in rtl/: hasten_ctrl (top), hasten_reset_sync, hasten_regs (rising edge), and on the falling edge hasten_sign_runs (sign history and run lengths), hasten_dlf (integrator, codes and gears), hasten_lock_detect (lock window and loss) and hasten_seq (states and status).

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | 50 MHz reference |
| rst_n | in | 1 | asynchronous active-low reset, released on the second rising edge |
| pd_sign | in | 1 | retimed detector sign, 1 when the divided clock is early (DCO fast), taken on the falling edge |
| clk_mon | in | 1 | fmon from the prescaler, unused until the monitor and watchdog are built |
| reg_addr | in | 3 | register address |
| reg_wdata | in | 16 | write data |
| reg_we | in | 1 | write strobe, taken on the rising edge |
| reg_rdata | out | 16 | read data, combinational from reg_addr |
| band | out | 5 | coarse code (higher is slower) |
| fine | out | 8 | fine code (higher is slower) |
| nsel | out | 2 | divider select, 00, 01 and 10 for N = 12, 14 and 16 |
| bias_en | out | 1 | bias enable |
| lock | out | 1 | the sequencer is in LOCK |
| freq_fault | out | 1 | held at 0 until the monitor is built |
| cal_fail | out | 1 | the sequencer is in FAIL |
| ref_lost | out | 1 | held at 0 until the watchdog is built |

Every output except reg_rdata comes from a flop (freq_fault and ref_lost are constants for now). The co-simulation wrapper reads three more signals through the hierarchy of hasten_ctrl: `state` (3 bits), `integrator` (16 bits, 8.8) and `sign_sampled` (the sign registered on the falling edge).

## Registers

| Addr | Name | Bits | Field | Reset |
|---|---|---|---|---|
| 0 | CTRL | 0 | enable | 0 |
| | | 1 | preset | 0 |
| | | 3:2 | nsel | 10 |
| | | 4 | restart, reads 0 | 0 |
| 1 | GAIN_ACQ | 3:0 | log2 Kp at a cold start | 7 |
| | | 7:4 | Ki at a cold start, 2^(x-8) LSB | 11 |
| | | 11:8 | log2 Kp at a relock | 7 |
| | | 15:12 | log2 Kp at a preset start | 3 |
| 2 | GAIN_TRK | 3:0 | log2 Kp in TRACK | 0 |
| | | 7:4 | Ki in TRACK and in relock and preset starts, 2^(x-8) LSB | 4 |
| 3 | GEAR | 2:0 | sign changes a cold gear shift | 2 |
| | | 7:3 | lock window minus one | 31 |
| | | 11:8 | least sign changes in the window | 3 |
| | | 15:12 | loss run / 2, 0 turns the loss check off | 8 |
| 4 | CODES | 4:0 | band (reads the live band) | 16 |
| | | 12:5 | fine (reads the live fine code) | 128 |
| 5 | MON_COUNT | 15:0 | reads 0 | 0 |
| 6 | MON_THR | 15:0 | read back, unused | 0 |
| 7 | STATUS | 2:0 | state | 0 |
| | | 3 | lock | 0 |
| | | 4 | sticky loss | 0 |
| | | 5 | freq_fault | 0 |
| | | 6 | cal_fail | 0 |
| | | 7 | ref_lost | 0 |
| | | 15:8 | floor(I) | 128 |

A write of CTRL with bit 4 set gives a restart pulse of one cycle. The run of equal signs that forbids lock (12) and the number of runs of one in a row that marks the detector's false point (4) are parameters of hasten_ctrl.

## States

| Code | State | Codes and gains | Leaves for |
|---|---|---|---|
| 0 | RESET | band from CODES, fine from CODES in preset mode, else 128, I = fine.0 | BIAS_SETTLE when enabled |
| 1 | BIAS_SETTLE | as in RESET, bias_en = 1 from here on | after 32 cycles, ACQUIRE with preset, else BAND_SEARCH |
| 2 | BAND_SEARCH | band from CODES, fine = 128, I = 128.0 (one cycle, the search is not built yet) | ACQUIRE (cold) |
| 3 | ACQUIRE | fine = floor(I) + Kp*s, clamped to 0 to 255 (a relock steps the band instead, see below) | TRACK at the gear shift that reaches the TRACK gains |
| 4 | TRACK | fine = floor(I) + 1 when the sign is 1, else floor(I) | LOCK when a window passes, ACQUIRE (relock) on a loss |
| 5 | LOCK | as in TRACK | ACQUIRE (relock) on a loss |
| 6 | FAIL | codes held, cal_fail = 1 | RESET on a restart |

Clearing CTRL.enable or writing a restart returns the sequencer to RESET from any state, and it stays there for one cycle when enable is still set. N is taken from CTRL.nsel only in RESET. Sticky loss and cal_fail clear in RESET.

## Loop filter, gears and lock as built

The integrator I is 8.8 fixed point, clamped to 0 to 255 + 255/256, and moves by Ki*s on every falling edge in ACQUIRE, TRACK and LOCK, with s = +1 when the sign is 1 and -1 otherwise. The fine code is computed from the updated integrator, so both take the same sample. In TRACK with a Kp other than 1 the two codes are floor(I) + Kp and floor(I) + 1 - Kp, which is the bracketing pair at Kp = 1.

A cold start begins at Kp = 128 and Ki = 8 LSB. Each sign change that ends a run of two or more equal signs counts toward a gear shift, and two of them shift the gear, halving both Kp and Ki. Four runs of one in a row clear the count, because signs that alternate every cycle mark the detector's false point, while a single run of one (which true lock shows) clears nothing. The seventh shift, which reaches Kp = 1, loads both gains from GAIN_TRK and enters TRACK.

A preset start and a relock begin with Kp from GAIN_ACQ (8 and 128), Ki from GAIN_TRK, and the integrator frozen. The first sign change unfreezes it and is integrated. Every sign change that ends a run of two or more halves Kp, and the shift that reaches the TRACK Kp loads GAIN_TRK and enters TRACK.

In TRACK the signs are cut into windows of 32 cycles from the TRACK entry. A window with at least 3 sign changes, no run of 12 equal signs and no fourth run of one in a row enters LOCK at its last cycle. In TRACK or LOCK a run of 16 equal signs (runs that started earlier count in full) sets sticky loss and starts a relock with the codes held. An integrator at either clamp value on 64 falling edges in a row in ACQUIRE, TRACK or LOCK ends in FAIL.

A relock has three more rules, which matter when the held code is near an end of the fine range and floor(I) + Kp*s clamps there.

- A loss from LOCK returns I to its value at the start of the losing run. The locked I was on frequency, and the run of 16 only wound it up by 1 LSB from a phase step. A loss from TRACK keeps I, because after a cold start it may still be settling.
- While Kp is 64 or more and the fine code would clamp at 255 (or 0), the band is set one code slower (or faster) than the held band and the fine code to floor(I). A band step of about 5.5 % of f (about 120 LSB) then stands in for the proportional step. The band returns to the held band on the first cycle where the code does not clamp, normally at the first sign change. No step is made above band 31 or below band 0.
- After the first sign change I is held on every cycle where floor(I) + Kp or floor(I) - Kp lies outside 0 to 255. The clamped side's step is short, so its runs are long and would wind I up before TRACK.

The band step acts like the proportional term only. I is never adjusted for it and stays a fine code of the held band, so nothing needs to be undone when the band returns.

## Timing

The path from pd_sign to the fine, band and integrator flops has 7 ns (the sign is valid 3 ns after the rising edge and taken on the falling one). The register fields reach the falling-edge logic, and the falling-edge state reaches STATUS, through half-cycle paths of 10 ns.

## Tests

The testbench tests/logic/loop_tb.sv closes hasten_ctrl around a behavioural loop (tests/logic/loop_model.sv), or feeds it recorded sign patterns. The loop has a phase-accumulator DCO, linear in both codes with 9 ps of phase per fine LSB per reference cycle (8.75 and 10 ps in the TIE sweep) and a band step worth 122 fine LSB (5.5 % of f), and an ideal detector that samples the divided clock with the reference edge and presents the sign 3 ns later. The DCO's frequency changes only when the codes do, on the falling edge, so the one-cycle sampling and the half-cycle update are those of the circuit. tests/logic/reset_tb.sv counts unknown output bits, reg_rdata at every address included, with reset asserted before the first clock edge, with the clock running and after the release.

`python3 -m pytest -q tests/test_logic.py` builds the loop testbench with Verilator (`verilator --binary --timing`, or Icarus with HASTEN_LOGIC_SIM=icarus) and the reset test with Icarus in a temporary folder, and also runs `verilator --lint-only -Wall` and Yosys (`read_slang`, then `synth -top hasten_ctrl`). `python3 tests/test_logic.py bench` prints the figures cases, failures, cal_fail_cases and tie_pp_worst_ps, and `python3 tests/test_logic.py reset` prints unknown_outputs.

| Case | Finding | What is checked | Result |
|---|---|---|---|
| r1_cold_start | R1 | cold start at +-0.5 % with four start phases passes BAND_SEARCH, shifts 7 times, reaches TRACK (cycle 84 to 110) and LOCK (cycle 121 to 172), and holds lock for 1000 cycles | pass |
| r1_capture_range | R1 | cold starts from fine 128 at offsets of 0.5 % to 5 % of either sign and four start phases all lock (by cycle 254) with I within 0.44 LSB of the target | pass |
| r1_gear_rule | R1 | a long run followed by four runs of one never shifts, three runs of one or a single one still shift to TRACK in 7 shifts | pass |
| r2_track_gains | R2 | Kp 2 and Ki 1/8 just before TRACK, Kp 1 and Ki 1/16 on entry, and Ki 1/32 on entry when GAIN_TRK says so | pass |
| r3_bracketing | R3 | over 2000 cycles in lock the code is floor(I) + sign on every cycle, both codes occur, and fine changes only on the falling edge | pass |
| r3_tie_sweep | R3 | 24 sub-LSB positions at 8.75 and 10 ps per LSB, all locked without a drop, TIE at most 50 ps | pass, worst 31.3 ps (27.3 ps at 8.75 ps per LSB) |
| r4_false_point | R4 | alternating signs from a cold start, from a preset start and in TRACK give no shift, no TRACK and no lock in 2000 cycles | pass |
| r4_true_lock | R4 | the recorded lock pattern with three isolated runs of one in 48 signs locks at the end of the first window and holds, a run of 11 in every window locks, a run of 12 in every window never does | pass |
| r4_loss | R4 | lock holds through 15 equal signs and drops on the 16th, sticky loss sets, survives the relock and clears on a restart | pass |
| r5_relock_rule | R5 | after a loss Kp 128, Ki 1/16, I back at its value before the losing run and frozen, fine = floor(I) +- 128 (or floor(I) on the adjacent band where that clamps) for 20 cycles, the first change moves I by 1/16 and halves Kp, runs of one leave Kp alone, the seventh halving enters TRACK | pass |
| r5_relock_loop | R5 | phase steps at 8 points across a period in lock all lose lock and relock within 71 cycles, I within 0.4 LSB of its held value | pass |
| r5_relock_clamp | R5 | held I near 240, 250, 15 and 5 (band step 122 LSB), phase jumps of 7, 8, 9 and 9.9 ns early and late: relock through the loss path within 100 cycles of the jump, the band off by at most one code towards the clamped end with fine = floor(I), I held while floor(I) +- Kp leaves the range, band and I restored | pass, worst 83 cycles (317 and 1041 before the rules above) |
| preset_path | | preset codes written through the port, 32 cycles of BIAS_SETTLE with bias_en, no BAND_SEARCH, ACQUIRE at Kp 8 with I frozen, TRACK at cycle 69, LOCK at cycle 101, STATUS read back | pass |
| fail_rail | | a stuck sign of either polarity holds the integrator at a rail, FAIL comes on the 64th cycle there with cal_fail, codes are held, and a restart clears it | pass |
| fail_out_of_range | | a target beyond the fine range, from a cold start and from preset codes, must end in FAIL and never lock | fails, expected miss |
| restart_nsel | | nsel is taken in RESET only, a restart spends one cycle in RESET with bias_en low, clearing enable returns to RESET | pass |
| reset | | no unknown output bit in Icarus (unknown_outputs = 0) | pass |
| lint, synthesis | | no Verilator warning with -Wall, Yosys synthesis without error | pass |

The expected miss is described in the design note Target beyond the fine range, and the relock rules near the ends of the fine range in the design note Relock with the fine code clamped. `+case=relock_sweep` (run by name only, with +band_lsb, +lsb_ps and +band) prints the relock time over held codes from 5 to 253, four sub-LSB positions and 16 steps across a period.

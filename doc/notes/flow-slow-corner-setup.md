# Logic flow: negative setup slack at the slow corner

## What failed

The stock OpenROAD flow of hasten_ctrl (flow/run.py, sky130hd, CORNERS = slow fast) routes the
block with no DRC, antenna or unrouted-net violation and meets hold at both corners, but setup at
the slow corner (sky130_fd_sc_hd__ss_100C_1v60, 5 % derate) stays negative. Every failing endpoint
is a falling-edge register of the loop filter (u_dlf.fine, u_dlf.integrator, u_dlf.kp_log and
u_dlf.ki_log). The fast corner meets setup with more than 2.5 ns to spare.

## Cause

The loop filter, gear, lock detector and sequencer all register on the falling edge of clk_ref,
and the detector's sign reaches them in the same half cycle. pd_sign is valid 3 ns after the rising
edge, so its cone has 7 ns, less setup time, uncertainty and the 5 % derate. That cone is about 20
cells deep at the slow corner: the sign-switched integrator sum, the fine sum and its clamps, and
the gear logic through change, long_end, shift and track_entry into kp_log and ki_log. It takes
about 9 ns there. The falling-edge logic is deep even without the sign. A path from the monitor's
threshold register (rising edge) through the monitor verdict, the lock detector and the sequencer
into u_dlf.integrator missed its half cycle by 0.35 ns in the run of attempt 2 below, and a falling-edge path of
12.7 ns runs from the monitor into the integrator within the full cycle.

The slow Liberty is at 1.60 V and 100 C. The specification's slow corner (1.71 V, 125 C) is
estimated within a few percent of it in delay, because the higher supply and the higher
temperature roughly cancel, so the miss is not an artefact of the library choice.

## Attempts

| Attempt | Change | Run | Worst setup slack at slow |
|---|---|---|---|
| 1 | stock synthesis: the kit's half and full adder cells for every adder, SYNTH_ARGS = -noabc | synthesis netlist only, `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk synth` and OpenSTA at slow without placement | -7.95 ns (pd_sign to u_dlf.fine[3]) |
| 2 | ADDER_MAP_FILE empty, so abc maps the adders | whole flow, `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/try1 finish` on e90ac65 with the flow files of ff74d73, except SYNTH_ARGS = -noabc | -1.393 ns (pd_sign to u_dlf.ki_log[3]) |
| 3 | Yosys's own abc pass kept as well (SYNTH_ARGS empty) | `signoff sim signoff/hasten.toml flow --out build/sim-flow` on ff74d73 | -1.136 ns (u_dlf.integrator[8]) |
| 4 | RTL: every sign-dependent next state computed for both values of the sign, which selects only at the registers | `signoff sim signoff/hasten.toml flow --out build/sim-flow` on ee156c6 | -0.141 ns (u_dlf.integrator[10] to reg_rdata[7]) |

Other synthesis settings were tried on the netlist alone, without placement, and changed nothing
or made it worse: an abc delay target of 1, 3 or 8 ns (ABC_CLOCK_PERIOD_IN_PS), -noshare, and the
flow's arithmetic swapping (SWAP_ARITH_OPERATORS with OPENROAD_HIERARCHICAL), which started at
-10.4 ns against -3.3 ns. The timing repair of the flow resizes and buffers the cone but can't
change its depth.

## Fix in the RTL

Attempt 4 moves the sign to the registers. hasten_sign_runs, hasten_dlf, hasten_lock_detect and
hasten_seq compute every sign-dependent event and next state for both values of the sign from
registered state, and pd_sign selects between the two at the flops. The cycle behaviour is the same.
`python3 tests/test_logic.py bench` gave identical output on e709c0a and on ee156c6 (cases = 47,
failures = 0, listed_misses = 0, cal_fail_cases = 9, lock_glitches = 0, tie_pp_worst_ps = 31.3,
step_relock_worst_cycles = 162, step_band_searches = 0), and `python3 tests/test_logic.py reset`
gave unknown_outputs = 0 on both.

On the synthesis netlist alone (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk synth`, then
OpenSTA at slow with ideal clocks) the worst clk_ref slack went from -2.45 ns (pd_sign to
u_dlf.fine[5]) to +0.48 ns. The deepest falling-edge path left runs from the rising-edge field
GAIN_TRK through the TRACK entry and the sequencer's next state into u_dlf.ki_log, at +0.54 ns.

The whole flow on ee156c6 meets setup on every loop filter endpoint. It still misses by 0.141 ns at
the slow corner, now on the register read port. The falling-edge integrator, state and status flops
reach reg_rdata through the read multiplexer in the half cycle before the rising edge, less the
6 ns output delay and about 1.3 ns of propagated clock latency at the launching flop. In the same
run flow_violations is 0, hold_slack is 0.111 ns (fast corner) and the fast corner's setup slack is
2.589 ns.

Attempt 5 took the codes alone (band and floor(I)) into rising-edge copies before the read
multiplexer. `signoff sim signoff/hasten.toml flow` on 09e6f6b still missed by 0.082 ns at the
slow corner, now from the monitor's falling-edge valid flag (u_monitor.last_valid) through the
multiplexer to reg_rdata[12], so every falling-edge value that a read shows has the same half cycle.

Attempt 6 samples every live value that a read shows (band, floor(I), state, lock, sticky loss,
freq_fault, cal_fail, ref_lost, restarted and the monitor's count and valid flag) on the rising edge
in hasten_regs, so only flops of the rising edge feed the read multiplexer. A read now shows the
values of the last rising edge. The loop testbench's register read waits for that edge, as a bus
synchronous to clk_ref does, and a sign due in the same cycle is still set 3 ns after it. The logic
bench's figures are unchanged (cases = 47, failures = 0, cal_fail_cases = 9, lock_glitches = 0,
preset_lock_worst_cycles = 121, step_relock_worst_cycles = 162, step_band_searches = 0), and a few
relock cases whose sign sequence holds a read now lock one cycle earlier or later
(r5_relock_clamp 73 to 80 cycles). The co-simulated loop reads the integrator and state through
the hierarchy, so the transistor loop is not affected. The flow figures of this attempt are in the
control logic section of the datasheet.

`signoff sim signoff/hasten.toml flow --out build/sim-flow2` on 153cff9 met all three flow rows:
violations 0, setup slack 0.442 ns at the slow corner and 2.685 ns at the fast one (both on the
output band[4]), hold slack 0.094 ns at the fast corner. The setup_slack row left signoff/pending.

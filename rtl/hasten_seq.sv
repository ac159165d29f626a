// Calibration sequencer, run on the falling reference edge with the loop filter it steers. It settles
// the bias for the count in CTRL, then starts ACQUIRE from the preset codes two gears down the cold
// ladder or, after the band search, from a cold start. The last gear shift leads to TRACK and the lock
// detector to LOCK, while an integrator near an end of the fine range re-centres on the next band, a
// loss in TRACK steps back one gear and a loss, a frequency fault or a returning reference in LOCK
// relocks, and a relock after a loss or a fault that still sees a run of 16 takes the preset ladder.
// A returning reference also relocks from TRACK, and in ACQUIRE it starts the ladder that ACQUIRE
// began with again from the codes it has. A rail held for 256 cycles, no LOCK within 2560
// cycles of ACQUIRE or a band search whose count never comes back restarts through the band search
// once and ends in FAIL the second time.
module hasten_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       lock_release_n,

  // registers
  input  logic       enable,
  input  logic       preset,
  input  logic       restart,
  input  logic [1:0] ctrl_nsel,
  input  logic [5:0] settle_units,

  // loop filter and lock detector, with each sign-dependent event for both values of the sign
  input  logic       pd_sign,
  input  logic [1:0] track_entry_by_sign,
  input  logic [1:0] at_rail_by_sign,
  input  logic       near_end,
  input  logic [1:0] lock_found_by_sign,
  input  logic [1:0] loss_by_sign,
  input  logic [1:0] long_run_by_sign,
  input  logic       frozen,
  input  logic       one_sided,

  // band search, monitor and watchdog
  input  logic       search_done,
  input  logic       search_missing,
  input  logic       fault_event,
  input  logic       freq_fault,
  input  logic       ref_back,

  output logic [2:0] state,
  output logic       load,
  output logic       load_preset_fine,
  output logic [1:0] start_cold_by_sign,
  output logic [1:0] start_preset_by_sign,
  output logic [1:0] start_relock_by_sign,
  output logic [1:0] relock_held_by_sign,
  output logic [1:0] step_back_by_sign,
  output logic [1:0] recentre_by_sign,
  output logic       recentre,
  output logic       inner_bound,
  output logic [1:0] restore_integrator_by_sign,
  output logic       acquiring,
  output logic       tracking,
  output logic       window_active,
  output logic       searching,
  output logic       monitor_run,

  output logic [1:0] nsel,
  output logic       bias_en,
  output logic       lock,
  output logic       cal_fail,
  output logic       loss_sticky,
  output logic       restarted
);

  localparam logic [2:0] RESET       = 3'd0;
  localparam logic [2:0] BIAS_SETTLE = 3'd1;
  localparam logic [2:0] BAND_SEARCH = 3'd2;
  localparam logic [2:0] ACQUIRE     = 3'd3;
  localparam logic [2:0] TRACK       = 3'd4;
  localparam logic [2:0] LOCK        = 3'd5;
  localparam logic [2:0] FAIL        = 3'd6;

  localparam logic [1:0] LADDER_COLD   = 2'd0;
  localparam logic [1:0] LADDER_PRESET = 2'd1;
  localparam logic [1:0] LADDER_RELOCK = 2'd2;

  localparam logic [7:0]  RAIL_LAST    = 8'd255;
  localparam logic [11:0] ACQUIRE_LAST = 12'd2559;

  logic [2:0]  state_next;
  logic [2:0]  state_next_by_sign [2];
  logic [1:0]  give_up_by_sign;
  logic [1:0]  ladder_again_by_sign;
  logic [1:0]  lock_loss_by_sign;
  logic        start_cold;
  logic        start_preset;
  logic        start_relock;
  logic        step_back;
  logic        at_rail;
  logic [8:0]  settle_count;
  logic        settled;
  logic [7:0]  rail_count;
  logic [11:0] acquire_count;
  logic        acquire_timeout;
  logic        give_up;
  logic        retried;
  logic [1:0]  ladder;
  logic        relocking;
  logic        lock_loss;
  logic        moved;

  // read through the hierarchy by the testbench
  /* verilator lint_off UNUSEDSIGNAL */
  logic        ladder_again;
  /* verilator lint_on UNUSEDSIGNAL */

  assign acquiring       = state == ACQUIRE;
  assign tracking        = state == TRACK || state == LOCK;
  assign window_active   = state == TRACK;
  assign settled         = settle_count >= {settle_units - 6'd1, 3'b111};
  assign acquire_timeout = (acquiring || state == TRACK) && acquire_count == ACQUIRE_LAST;
  assign monitor_run     = acquiring || tracking;

  // The rail and acquisition timeouts can't fire in BAND_SEARCH, so the search's own give-up is
  // written out here, which keeps the sign out of the band mux.
  assign searching = state == BAND_SEARCH && !search_missing && !ref_back;

  // I is checked against the ends on the edge where a lock window passes in TRACK and on every cycle
  // of LOCK. We wait for the window, because I can sit near an end at the entry to TRACK without the
  // loop tracking anything (a stuck tune node), and a band step then moves the DCO 5.5 % off. The
  // bound is 16 LSB on that edge and 8 in LOCK and through a relock, so I that parks near 16 neither
  // toggles lock nor re-centres a loop that was locked there.
  assign inner_bound = state == LOCK || relocking;

  // loop filter steering
  assign load             = state == RESET || state == BIAS_SETTLE || state == BAND_SEARCH;
  assign load_preset_fine = preset && state != BAND_SEARCH;

  // next state and the loop filter's commands for each sign
  always_comb begin
    logic rail_timeout;
    logic next_give_up;
    logic next_recentre;
    logic [2:0] next;
    logic leaving_lock;
    logic track_return;
    logic escalate;

    for (int s = 0; s < 2; s++) begin
      rail_timeout       = (acquiring || tracking) && at_rail_by_sign[s] && rail_count == RAIL_LAST;
      next_give_up       = rail_timeout || acquire_timeout || state == BAND_SEARCH && search_missing;
      give_up_by_sign[s] = next_give_up;
      next_recentre      = near_end && ((state == TRACK && lock_found_by_sign[s]) || state == LOCK) && !next_give_up
                           && !restart && enable;
      recentre_by_sign[s] = next_recentre;

      next = state;
      case (state)
        RESET:       if (enable) next = BIAS_SETTLE;
        BIAS_SETTLE: if (ref_back) next = BAND_SEARCH;
                     else if (settled) next = preset ? ACQUIRE : BAND_SEARCH;
        BAND_SEARCH: if (next_give_up) next = retried ? FAIL : BAND_SEARCH;
                     else if (search_done && !ref_back) next = ACQUIRE;
        ACQUIRE:     if (next_give_up) next = retried ? FAIL : BAND_SEARCH;
                     else if (track_entry_by_sign[s] && !ref_back) next = TRACK;
        TRACK:       if (next_give_up) next = retried ? FAIL : BAND_SEARCH;
                     else if (next_recentre || loss_by_sign[s] || ref_back) next = ACQUIRE;
                     else if (lock_found_by_sign[s] && !freq_fault) next = LOCK;
        LOCK:        if (next_give_up) next = retried ? FAIL : BAND_SEARCH;
                     else if (next_recentre || loss_by_sign[s] || ref_back || fault_event) next = ACQUIRE;
        FAIL:        next = FAIL;
        default:     next = RESET;
      endcase

      if (restart || !enable)
        next = RESET;
      state_next_by_sign[s] = next;

      // A reference that returns in ACQUIRE starts its ladder again from the held band and I. The
      // relock ladder would freeze I with codes that early in a cold or preset start can be 40 LSB off.
      ladder_again_by_sign[s] = state == ACQUIRE && next == ACQUIRE && ref_back;

      // A run of 16 after the first change of that relock, with both floor(I) +- Kp in range, means
      // the frequency is off by more than Kp, and the ladder's Ki of 1/16 would need 16 cycles an LSB
      // (a 1.2 % step, 48 LSB at 5 ps per LSB, ran into the acquisition timeout). It enters the preset
      // ladder from the codes it has, with I running. A clamped side's runs are long for want of step
      // alone.
      escalate = moved && acquiring && !frozen && !one_sided && long_run_by_sign[s] && next == ACQUIRE
                 && !ref_back;

      start_cold_by_sign[s]   = state == BAND_SEARCH && next == ACQUIRE
                                || ladder_again_by_sign[s] && ladder == LADDER_COLD;
      start_preset_by_sign[s] = state == BIAS_SETTLE && next == ACQUIRE
                                || ladder_again_by_sign[s] && ladder == LADDER_PRESET || escalate;

      // A loss in TRACK steps back one gear with I kept, because I may still be settling there and a
      // kick of 128 LSB would throw the phase hundreds of ps. A returning reference relocks from TRACK
      // as from LOCK, since the phase after a dropout is anywhere, and restores I as a loss from LOCK
      // does, since the signs between the return and ref_back measure that phase and not the
      // frequency. Only a reference returning in LOCK holds I through the relock ladder, because only
      // there is the held code known to be on frequency. After a run of 16 or a frequency fault the
      // frequency has moved, so I runs from the first change.
      leaving_lock                  = state == LOCK && next == ACQUIRE && !next_recentre;
      lock_loss_by_sign[s]          = leaving_lock && !ref_back;
      track_return                  = state == TRACK && next == ACQUIRE && !next_recentre && ref_back;
      start_relock_by_sign[s]       = leaving_lock || track_return
                                      || ladder_again_by_sign[s] && ladder == LADDER_RELOCK;
      restore_integrator_by_sign[s] = leaving_lock || track_return;
      relock_held_by_sign[s]        = leaving_lock && ref_back;
      step_back_by_sign[s]          = state == TRACK && next == ACQUIRE && !next_recentre && !ref_back;
    end
  end

  // the sign selects for the sequencer's own registers
  assign state_next   = state_next_by_sign[pd_sign];
  assign give_up      = give_up_by_sign[pd_sign];
  assign recentre     = recentre_by_sign[pd_sign];
  assign ladder_again = ladder_again_by_sign[pd_sign];
  assign lock_loss    = lock_loss_by_sign[pd_sign];
  assign start_cold   = start_cold_by_sign[pd_sign];
  assign start_preset = start_preset_by_sign[pd_sign];
  assign start_relock = start_relock_by_sign[pd_sign];
  assign step_back    = step_back_by_sign[pd_sign];
  assign at_rail      = at_rail_by_sign[pd_sign];

  // Lock clears at once when the registered ref_lost rises, because clk_ref has stopped, and its
  // reset is released through a clk_ref synchroniser after the reference returns.
  always_ff @(negedge clk or negedge lock_release_n) begin
    if (!lock_release_n)
      lock <= 1'b0;
    else
      lock <= state_next == LOCK;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= RESET;
      settle_count  <= 9'd0;
      rail_count    <= 8'd0;
      acquire_count <= 12'd0;
      retried       <= 1'b0;
      restarted     <= 1'b0;
      ladder        <= LADDER_COLD;
      relocking     <= 1'b0;
      moved         <= 1'b0;
      nsel          <= 2'b10;
      bias_en       <= 1'b0;
      cal_fail      <= 1'b0;
      loss_sticky   <= 1'b0;
    end else begin
      state         <= state_next;
      settle_count  <= state == BIAS_SETTLE && !settled ? settle_count + 9'd1 : 9'd0;
      rail_count    <= (acquiring || tracking) && at_rail ? rail_count + 8'd1 : 8'd0;
      bias_en       <= state_next != RESET;
      cal_fail      <= state_next == FAIL;

      // The acquisition time runs through ACQUIRE and TRACK and restarts only from LOCK or a new
      // start, so a loop that bounces between them still times out.
      acquire_count <= (acquiring || state == TRACK) && state_next != BAND_SEARCH ? acquire_count + 12'd1
                                                                                  : 12'd0;

      // The ladder that ACQUIRE began with, for a reference that returns there. A step back from
      // TRACK counts as a relock, since its codes are those of TRACK.
      if (start_cold || recentre)
        ladder <= LADDER_COLD;
      else if (start_preset)
        ladder <= LADDER_PRESET;
      else if (start_relock || step_back)
        ladder <= LADDER_RELOCK;

      // a relock, and the preset ladder it may lead to, keep the bound of LOCK until lock rises again
      if (load || start_cold || recentre || state_next == LOCK)
        relocking <= 1'b0;
      else if (start_relock)
        relocking <= 1'b1;

      // a relock after a loss by a run or a frequency fault, until it leaves ACQUIRE or starts afresh
      if (lock_loss)
        moved <= 1'b1;
      else if (state_next != ACQUIRE || start_cold || start_preset || recentre)
        moved <= 1'b0;

      // one band-search restart between RESET or LOCK and FAIL
      if (state == RESET || state_next == LOCK)
        retried <= 1'b0;
      else if (give_up)
        retried <= 1'b1;

      if (state == RESET)
        restarted <= 1'b0;
      else if (give_up && state_next == BAND_SEARCH)
        restarted <= 1'b1;

      // N is taken only in RESET, including its last cycle
      if (state == RESET)
        nsel <= ctrl_nsel;

      // lock dropped for any reason but a restart
      if (state == RESET)
        loss_sticky <= 1'b0;
      else if (state == LOCK && state_next != LOCK && state_next != RESET)
        loss_sticky <= 1'b1;
    end
  end

endmodule

// Digital loop filter with gear shifting and an 8.8 integrator I, run on the falling reference edge.
// In ACQUIRE the fine code is floor(I) + Kp*s, in TRACK and LOCK it brackets I, and both take the sign
// sampled at the same edge, half a cycle after the detector's sample. Cold, preset and re-centring
// starts and the gear step back from TRACK halve Kp and Ki together after two long runs end; a relock
// halves Kp alone at every long run's end with I frozen to the first change (to TRACK after a reference
// that returns in LOCK), and makes its large steps on the adjacent band where the fine code would clamp,
// or on band 0 and 31 slips a cycle the other way.
// The shift that reaches the tracking Kp loads GAIN_TRK and asks the sequencer for TRACK.
module hasten_dlf (
  input  logic        clk,
  input  logic        rst_n,

  // sequencer, with each sign-dependent command for both values of the sign
  input  logic        load,
  input  logic        load_preset_fine,
  input  logic [1:0]  start_cold,
  input  logic [1:0]  start_preset,
  input  logic [1:0]  start_relock,
  input  logic [1:0]  relock_held,
  input  logic [1:0]  step_back,
  input  logic [1:0]  recentre,
  input  logic        inner_bound,
  input  logic [1:0]  restore_integrator,
  input  logic        acquiring,
  input  logic        tracking,

  // sign and its runs, for both values of the sign
  input  logic        pd_sign,
  input  logic [1:0]  change,
  input  logic [1:0]  long_end,
  input  logic [1:0]  ones_limit,

  // registers
  input  logic [4:0]  codes_band,
  input  logic [7:0]  codes_fine,
  input  logic [15:0] gain_acq,
  input  logic [7:0]  gain_track,
  input  logic [2:0]  shift_changes,

  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [15:0] integrator,
  output logic [3:0]  kp_log,
  output logic [3:0]  ki_log,
  output logic        frozen,
  output logic        shift,
  output logic [1:0]  track_entry,
  output logic [1:0]  at_rail,
  output logic        near_end,
  output logic        one_sided
);

  localparam logic [7:0] FINE_MID = 8'd128;

  // A band step is worth about 120 fine LSB (5.5 % of f), so it stands in for Kp of 64 and more only.
  localparam logic [3:0] BAND_KP_LOG = 4'd6;

  // the integrator is kept this far inside the fine range, and half as far in LOCK and a relock
  localparam logic [7:0] END_MARGIN   = 8'd16;
  localparam logic [7:0] INNER_MARGIN = 8'd8;

  logic        running;
  logic        halving;
  logic [2:0]  gear_count;
  logic [7:0]  load_fine;
  logic [17:0] ki_step;
  logic [17:0] kp_step;
  logic        relock;
  logic        ladder_held;
  logic [17:0] integer_part;
  logic [4:0]  band_held;
  logic [15:0] integrator_run;
  logic        slipped;
  logic [7:0]  margin;
  logic        near_low;
  logic        near_high;
  logic [4:0]  band_recentred;
  logic [5:0]  preset_ki;
  logic [3:0]  preset_ki_log;
  logic [3:0]  back_kp_log;
  logic [3:0]  back_ki_log;

  // The detector's sign arrives 3 ns into the cycle, so every next state is computed for both of its
  // values from registered state, and the sign only selects between them at the registers.
  logic [15:0] integrator_next [2];
  logic [7:0]  fine_next [2];
  logic [1:0]  band_slower;
  logic [1:0]  band_faster;
  logic [1:0]  slip;
  logic [1:0]  wrap;
  logic [1:0]  qualified;
  logic [1:0]  shift_by_sign;

  logic [4:0]  band_by_sign [2];
  logic [4:0]  band_held_by_sign [2];
  logic [7:0]  fine_by_sign [2];
  logic [15:0] integrator_by_sign [2];
  logic [15:0] integrator_run_by_sign [2];
  logic [3:0]  kp_log_by_sign [2];
  logic [3:0]  ki_log_by_sign [2];
  logic [1:0]  halving_by_sign;
  logic [1:0]  frozen_by_sign;
  logic [1:0]  relock_by_sign;
  logic [1:0]  ladder_held_by_sign;
  logic [1:0]  slipped_by_sign;
  logic [2:0]  gear_count_by_sign [2];

  assign running   = acquiring || tracking;
  assign load_fine = load_preset_fine ? codes_fine : FINE_MID;

  assign ki_step = 18'd1 << ki_log;
  assign kp_step = 18'd1 << kp_log;

  // A relock on a reference that returns in LOCK holds I through its whole ladder. Its held code is
  // already on frequency, and the signs of the pull-in follow the phase error, so integrating them left
  // I up to half an LSB off at TRACK and the first lock window failed on a long run. Every other relock
  // holds I only until the first change and while one of floor(I) +- Kp is clamped, because the
  // clamped side's step is short, its runs are long and would wind I up before TRACK.
  assign integer_part = {10'd0, integrator[15:8]};
  assign one_sided    = integer_part + kp_step > 18'd255 || integer_part < kp_step;

  // re-centring: I near an end moves the band one code towards that end (a higher code is slower)
  assign margin         = inner_bound ? INNER_MARGIN : END_MARGIN;
  assign near_low       = integrator[15:8] < margin && band_held != 5'd0;
  assign near_high      = integrator[15:8] >= 8'd255 - margin + 8'd1 && band_held != 5'd31;
  assign near_end       = near_low || near_high;
  assign band_recentred = near_high ? band_held + 5'd1 : band_held - 5'd1;

  // A preset start enters the cold ladder at the gear of its own Kp, so its Ki is the cold Ki halved
  // as often as the cold Kp is halved to reach it (32 and 2 LSB from 128 and 8).
  assign preset_ki     = {2'b00, gain_acq[7:4]} + {2'b00, gain_acq[15:12]} - {2'b00, gain_acq[3:0]};
  assign preset_ki_log = preset_ki[5] ? 4'd0 : preset_ki[4] ? 4'd15 : preset_ki[3:0];

  // one gear below TRACK
  assign back_kp_log = gain_track[3:0] == 4'd15 ? 4'd15 : gain_track[3:0] + 4'd1;
  assign back_ki_log = gain_track[7:4] == 4'd15 ? 4'd15 : gain_track[7:4] + 4'd1;

  // integrator, fine code and gear for each sign
  always_comb begin
    logic        sign;
    logic        hold_integrator;
    logic [17:0] integrator_sum;
    logic [17:0] fine_sum;
    logic        clamp_low;
    logic        clamp_high;
    logic        half_clamps;

    for (int s = 0; s < 2; s++) begin
      sign = s[0];

      // integrator, clamped to the 8.8 range
      wrap[s]         = slipped && change[s];
      hold_integrator = (frozen && (!change[s] || wrap[s]))
                        || (acquiring && relock && (ladder_held || (!frozen && one_sided)));
      integrator_sum  = sign ? {2'b00, integrator} + ki_step : {2'b00, integrator} - ki_step;

      integrator_next[s] = hold_integrator    ? integrator
                         : integrator_sum[17] ? 16'h0000
                         : integrator_sum[16] ? 16'hffff
                         : integrator_sum[15:0];

      at_rail[s] = integrator_next[s] == 16'h0000 || integrator_next[s] == 16'hffff;

      // fine code: proportional in ACQUIRE, bracketing in TRACK (Kp = 1 gives floor(I) and floor(I) + 1)
      fine_sum   = sign     ? {10'd0, integrator_next[s][15:8]} + kp_step
                 : tracking ? {10'd0, integrator_next[s][15:8]} + 18'd1 - kp_step
                 :            {10'd0, integrator_next[s][15:8]} - kp_step;
      clamp_low  = fine_sum[17];
      clamp_high = !fine_sum[17] && fine_sum[16:8] != 9'd0;

      // relock step on the adjacent band while the fine code would clamp
      band_slower[s] = acquiring && relock && kp_log >= BAND_KP_LOG && clamp_high && band_held != 5'd31;
      band_faster[s] = acquiring && relock && kp_log >= BAND_KP_LOG && clamp_low && band_held != 5'd0;

      // On band 31 and 0 no band is left to take the step that clamps. Where less than half of it is
      // left, the relock sends the fine code to the other end until the first change, and the divided
      // clock slips through the detector's false point. The sign change there is no crossing of the
      // target and leaves Kp and the frozen I alone.
      half_clamps = sign ? {10'd0, integrator_next[s][15:8]} + (kp_step >> 1) > 18'd255
                         : {10'd0, integrator_next[s][15:8]} < (kp_step >> 1);
      slip[s]     = acquiring && relock && frozen && !change[s] && kp_log >= BAND_KP_LOG && half_clamps
                    && (sign ? band_held == 5'd31 : band_held == 5'd0);

      fine_next[s] = slip[s]                          ? (sign ? 8'd0 : 8'd255)
                   : band_slower[s] || band_faster[s] ? integrator_next[s][15:8]
                   : clamp_low                        ? 8'd0
                   : clamp_high                       ? 8'd255
                   : fine_sum[7:0];

      // gear: a cold-rule start shifts after shift_changes long runs end, and four runs of one in a
      // row clear the count; a relock shifts at every long run's end and keeps Ki
      qualified[s]     = long_end[s] && (halving || {1'b0, gear_count} + 4'd1 >= {1'b0, shift_changes});
      shift_by_sign[s] = acquiring && qualified[s] && !wrap[s];
      track_entry[s]   = shift_by_sign[s] && {1'b0, kp_log} <= {1'b0, gain_track[3:0]} + 5'd1;
    end
  end

  assign shift = shift_by_sign[pd_sign];

  // next codes and gear for each sign, once the sequencer's commands for that sign are known
  always_comb begin
    for (int s = 0; s < 2; s++) begin
      band_by_sign[s]       = band;
      band_held_by_sign[s]  = band_held;
      fine_by_sign[s]       = fine;
      integrator_by_sign[s] = integrator;
      if (load) begin
        band_by_sign[s]       = codes_band;
        band_held_by_sign[s]  = codes_band;
        fine_by_sign[s]       = load_fine;
        integrator_by_sign[s] = {load_fine, 8'h00};
      end else if (recentre[s]) begin
        band_by_sign[s]       = band_recentred;
        band_held_by_sign[s]  = band_recentred;
        fine_by_sign[s]       = FINE_MID;
        integrator_by_sign[s] = {FINE_MID, 8'h00};
      end else begin
        band_by_sign[s] = band_slower[s] ? band_held + 5'd1 : band_faster[s] ? band_held - 5'd1 : band_held;
        if (running) begin
          fine_by_sign[s]       = fine_next[s];
          integrator_by_sign[s] = restore_integrator[s] ? integrator_run : integrator_next[s];
        end
      end

      // I at the start of the current run. A loss from LOCK goes back to it, because the locked I
      // was on frequency and the losing run only wound it up by a phase step. A reference that
      // returns in TRACK goes back to it too, undoing the cycles that integrated the phase the
      // dropout left.
      integrator_run_by_sign[s] = change[s] ? integrator : integrator_run;

      kp_log_by_sign[s]      = kp_log;
      ki_log_by_sign[s]      = ki_log;
      halving_by_sign[s]     = halving;
      frozen_by_sign[s]      = frozen;
      relock_by_sign[s]      = relock;
      ladder_held_by_sign[s] = ladder_held;
      slipped_by_sign[s]     = slipped;
      gear_count_by_sign[s]  = gear_count;
      if (start_cold[s] || recentre[s] || start_preset[s] || step_back[s]) begin
        kp_log_by_sign[s]      = start_preset[s] ? gain_acq[15:12] : step_back[s] ? back_kp_log : gain_acq[3:0];
        ki_log_by_sign[s]      = start_preset[s] ? preset_ki_log : step_back[s] ? back_ki_log : gain_acq[7:4];
        halving_by_sign[s]     = 1'b0;
        frozen_by_sign[s]      = 1'b0;
        relock_by_sign[s]      = 1'b0;
        ladder_held_by_sign[s] = 1'b0;
        slipped_by_sign[s]     = 1'b0;
        gear_count_by_sign[s]  = 3'd0;
      end else if (start_relock[s]) begin
        kp_log_by_sign[s]      = gain_acq[11:8];
        ki_log_by_sign[s]      = gain_track[7:4];
        halving_by_sign[s]     = 1'b1;
        frozen_by_sign[s]      = 1'b1;
        relock_by_sign[s]      = 1'b1;
        // a reference that returns during a held ladder starts it again, still held
        ladder_held_by_sign[s] = relock_held[s] || (ladder_held && acquiring);
        slipped_by_sign[s]     = 1'b0;
        gear_count_by_sign[s]  = 3'd0;
      end else if (running) begin
        slipped_by_sign[s] = slip[s];
        if (change[s] && !wrap[s])
          frozen_by_sign[s] = 1'b0;

        if (acquiring && !halving) begin
          if (long_end[s])
            gear_count_by_sign[s] = qualified[s] ? 3'd0 : gear_count + 3'd1;
          else if (ones_limit[s])
            gear_count_by_sign[s] = 3'd0;
        end

        if (track_entry[s]) begin
          kp_log_by_sign[s] = gain_track[3:0];
          ki_log_by_sign[s] = gain_track[7:4];
        end else if (shift_by_sign[s]) begin
          kp_log_by_sign[s] = kp_log - 4'd1;
          if (!halving && ki_log != 4'd0)
            ki_log_by_sign[s] = ki_log - 4'd1;
        end
      end
    end
  end

  // the sign selects
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band           <= 5'd16;
      band_held      <= 5'd16;
      fine           <= FINE_MID;
      integrator     <= {FINE_MID, 8'h00};
      integrator_run <= {FINE_MID, 8'h00};
      kp_log         <= 4'd0;
      ki_log         <= 4'd0;
      halving        <= 1'b0;
      frozen         <= 1'b0;
      relock         <= 1'b0;
      ladder_held    <= 1'b0;
      slipped        <= 1'b0;
      gear_count     <= 3'd0;
    end else begin
      band           <= band_by_sign[pd_sign];
      band_held      <= band_held_by_sign[pd_sign];
      fine           <= fine_by_sign[pd_sign];
      integrator     <= integrator_by_sign[pd_sign];
      integrator_run <= integrator_run_by_sign[pd_sign];
      kp_log         <= kp_log_by_sign[pd_sign];
      ki_log         <= ki_log_by_sign[pd_sign];
      halving        <= halving_by_sign[pd_sign];
      frozen         <= frozen_by_sign[pd_sign];
      relock         <= relock_by_sign[pd_sign];
      ladder_held    <= ladder_held_by_sign[pd_sign];
      slipped        <= slipped_by_sign[pd_sign];
      gear_count     <= gear_count_by_sign[pd_sign];
    end
  end

endmodule

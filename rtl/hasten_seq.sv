// Calibration sequencer, run on the falling reference edge with the loop filter it steers.
// It settles the bias for 32 cycles, then starts ACQUIRE either from the preset codes or, through the
// band search (a single pass-through cycle for now), from a cold start. The loop filter's last gear
// shift moves it to TRACK, the lock detector to LOCK, and a long run of equal signs back to ACQUIRE
// as a relock. An integrator held at a rail for 64 cycles ends in FAIL.
module hasten_seq (
  input  logic       clk,
  input  logic       rst_n,

  // registers
  input  logic       enable,
  input  logic       preset,
  input  logic       restart,
  input  logic [1:0] ctrl_nsel,
  input  logic [3:0] preset_kp_log,
  input  logic [3:0] relock_kp_log,

  // loop filter and lock detector
  input  logic       track_entry,
  input  logic       at_rail,
  input  logic       lock_found,
  input  logic       loss,

  output logic [2:0] state,
  output logic       load,
  output logic       load_preset_fine,
  output logic       start_cold,
  output logic       start_halving,
  output logic       start_relock,
  output logic       restore_integrator,
  output logic [3:0] start_kp_log,
  output logic       acquiring,
  output logic       tracking,
  output logic       window_active,

  output logic [1:0] nsel,
  output logic       bias_en,
  output logic       lock,
  output logic       cal_fail,
  output logic       loss_sticky
);

  localparam logic [2:0] RESET       = 3'd0;
  localparam logic [2:0] BIAS_SETTLE = 3'd1;
  localparam logic [2:0] BAND_SEARCH = 3'd2;
  localparam logic [2:0] ACQUIRE     = 3'd3;
  localparam logic [2:0] TRACK       = 3'd4;
  localparam logic [2:0] LOCK        = 3'd5;
  localparam logic [2:0] FAIL        = 3'd6;

  localparam logic [4:0] SETTLE_LAST = 5'd31;
  localparam logic [5:0] RAIL_LAST   = 6'd63;

  logic [2:0] state_next;
  logic [4:0] settle_count;
  logic [5:0] rail_count;
  logic       rail_timeout;

  assign acquiring     = state == ACQUIRE;
  assign tracking      = state == TRACK || state == LOCK;
  assign window_active = state == TRACK;
  assign rail_timeout  = (acquiring || tracking) && at_rail && rail_count == RAIL_LAST;

  // next state
  always_comb begin
    state_next = state;
    case (state)
      RESET:       if (enable) state_next = BIAS_SETTLE;
      BIAS_SETTLE: if (settle_count == SETTLE_LAST) state_next = preset ? ACQUIRE : BAND_SEARCH;
      BAND_SEARCH: state_next = ACQUIRE;
      ACQUIRE:     if (rail_timeout) state_next = FAIL;
                   else if (track_entry) state_next = TRACK;
      TRACK:       if (rail_timeout) state_next = FAIL;
                   else if (loss) state_next = ACQUIRE;
                   else if (lock_found) state_next = LOCK;
      LOCK:        if (rail_timeout) state_next = FAIL;
                   else if (loss) state_next = ACQUIRE;
      FAIL:        state_next = FAIL;
      default:     state_next = RESET;
    endcase

    if (restart || !enable)
      state_next = RESET;
  end

  // loop filter steering
  assign load             = state == RESET || state == BIAS_SETTLE || state == BAND_SEARCH;
  assign load_preset_fine = preset && state != BAND_SEARCH;
  assign start_cold       = state == BAND_SEARCH && state_next == ACQUIRE;
  assign start_halving    = state_next == ACQUIRE && (state == BIAS_SETTLE || tracking);
  assign start_kp_log     = tracking ? relock_kp_log : preset_kp_log;

  // only a loss from LOCK restores I, since in TRACK it may still be settling after a cold start
  assign start_relock       = start_halving && tracking;
  assign restore_integrator = start_halving && state == LOCK;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= RESET;
      settle_count <= 5'd0;
      rail_count   <= 6'd0;
      nsel         <= 2'b10;
      bias_en      <= 1'b0;
      lock         <= 1'b0;
      cal_fail     <= 1'b0;
      loss_sticky  <= 1'b0;
    end else begin
      state        <= state_next;
      settle_count <= state == BIAS_SETTLE ? settle_count + 5'd1 : 5'd0;
      rail_count   <= (acquiring || tracking) && at_rail ? rail_count + 6'd1 : 6'd0;
      bias_en      <= state_next != RESET;
      lock         <= state_next == LOCK;
      cal_fail     <= state_next == FAIL;

      // N is taken only in RESET, including its last cycle
      if (state == RESET)
        nsel <= ctrl_nsel;

      if (state == RESET)
        loss_sticky <= 1'b0;
      else if (tracking && loss)
        loss_sticky <= 1'b1;
    end
  end

endmodule

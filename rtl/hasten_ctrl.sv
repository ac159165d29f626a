// Control logic of hasten-lock: sequencer, digital loop filter, lock detector and registers.
// The loop filter, gear, lock and sequencer logic run on the falling edge of clk_ref, half a cycle
// after the detector samples, so pd_sign reaches the fine code without a further cycle of latency.
// The register port runs on the rising edge, and every crossing between the two edges is a plain
// half-cycle path on the same clock.
module hasten_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        pd_sign,
  input  logic        clk_mon,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [1:0]  nsel,
  output logic        bias_en,
  output logic        lock,
  output logic        freq_fault,
  output logic        cal_fail,
  output logic        ref_lost
);

  localparam int RUN_LIMIT  = 12;
  localparam int ONES_LIMIT = 4;

  logic        rst_sync_n;

  // register fields
  logic        enable;
  logic        preset;
  logic [1:0]  ctrl_nsel;
  logic        restart;
  logic [15:0] gain_acq;
  logic [7:0]  gain_trk;
  logic [15:0] gear;
  logic [4:0]  codes_band;
  logic [7:0]  codes_fine;

  // Loop state read through the hierarchy by the co-simulation wrapper and the testbenches, so parts
  // of it have no load here.
  logic [2:0]  state;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] integrator;
  logic        sign_sampled;
  logic [3:0]  kp_log;
  logic [3:0]  ki_log;
  logic        frozen;
  logic        shift;
  /* verilator lint_on UNUSEDSIGNAL */

  logic        change;
  logic        long_end;
  logic        ones_limit;
  logic [5:0]  run_length;
  logic        load;
  logic        load_preset_fine;
  logic        start_cold;
  logic        start_halving;
  logic        start_relock;
  logic        restore_integrator;
  logic [3:0]  start_kp_log;
  logic        acquiring;
  logic        tracking;
  logic        window_active;
  logic        track_entry;
  logic        at_rail;
  logic        lock_found;
  logic        loss;
  logic        loss_sticky;

  // The frequency monitor and the reference watchdog will run on clk_mon. Until they are built the
  // input is left unused and their flags are held low.
  /* verilator lint_off UNUSEDSIGNAL */
  logic        clk_mon_unused;
  assign clk_mon_unused = clk_mon;
  /* verilator lint_on UNUSEDSIGNAL */

  assign freq_fault = 1'b0;
  assign ref_lost   = 1'b0;

  hasten_reset_sync u_reset_sync (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  hasten_regs u_regs (
    .clk          (clk_ref),
    .rst_n        (rst_sync_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .enable       (enable),
    .preset       (preset),
    .ctrl_nsel    (ctrl_nsel),
    .restart      (restart),
    .gain_acq     (gain_acq),
    .gain_trk     (gain_trk),
    .gear         (gear),
    .codes_band   (codes_band),
    .codes_fine   (codes_fine),
    .band         (band),
    .fine         (fine),
    .state        (state),
    .lock         (lock),
    .loss_sticky  (loss_sticky),
    .freq_fault   (freq_fault),
    .cal_fail     (cal_fail),
    .ref_lost     (ref_lost),
    .integer_part (integrator[15:8])
  );

  hasten_sign_runs #(
    .ONES_LIMIT (ONES_LIMIT)
  ) u_sign_runs (
    .clk        (clk_ref),
    .rst_n      (rst_sync_n),
    .pd_sign    (pd_sign),
    .sign_q     (sign_sampled),
    .change     (change),
    .long_end   (long_end),
    .ones_limit (ones_limit),
    .run_length (run_length)
  );

  hasten_seq u_seq (
    .clk                (clk_ref),
    .rst_n              (rst_sync_n),
    .enable             (enable),
    .preset             (preset),
    .restart            (restart),
    .ctrl_nsel          (ctrl_nsel),
    .preset_kp_log      (gain_acq[15:12]),
    .relock_kp_log      (gain_acq[11:8]),
    .track_entry        (track_entry),
    .at_rail            (at_rail),
    .lock_found         (lock_found),
    .loss               (loss),
    .state              (state),
    .load               (load),
    .load_preset_fine   (load_preset_fine),
    .start_cold         (start_cold),
    .start_halving      (start_halving),
    .start_relock       (start_relock),
    .restore_integrator (restore_integrator),
    .start_kp_log       (start_kp_log),
    .acquiring          (acquiring),
    .tracking           (tracking),
    .window_active      (window_active),
    .nsel               (nsel),
    .bias_en            (bias_en),
    .lock               (lock),
    .cal_fail           (cal_fail),
    .loss_sticky        (loss_sticky)
  );

  hasten_dlf u_dlf (
    .clk                (clk_ref),
    .rst_n              (rst_sync_n),
    .load               (load),
    .load_preset_fine   (load_preset_fine),
    .start_cold         (start_cold),
    .start_halving      (start_halving),
    .start_relock       (start_relock),
    .restore_integrator (restore_integrator),
    .start_kp_log       (start_kp_log),
    .acquiring          (acquiring),
    .tracking           (tracking),
    .pd_sign            (pd_sign),
    .change             (change),
    .long_end           (long_end),
    .ones_limit         (ones_limit),
    .codes_band         (codes_band),
    .codes_fine         (codes_fine),
    .gain_cold          (gain_acq[7:0]),
    .gain_track         (gain_trk),
    .shift_changes      (gear[2:0]),
    .band               (band),
    .fine               (fine),
    .integrator         (integrator),
    .kp_log             (kp_log),
    .ki_log             (ki_log),
    .frozen             (frozen),
    .shift              (shift),
    .track_entry        (track_entry),
    .at_rail            (at_rail)
  );

  hasten_lock_detect #(
    .RUN_LIMIT (RUN_LIMIT)
  ) u_lock_detect (
    .clk           (clk_ref),
    .rst_n         (rst_sync_n),
    .window_active (window_active),
    .tracking      (tracking),
    .change        (change),
    .ones_limit    (ones_limit),
    .run_length    (run_length),
    .window_last   (gear[7:3]),
    .least_changes (gear[11:8]),
    .loss_half_run (gear[15:12]),
    .lock_found    (lock_found),
    .loss          (loss)
  );

endmodule

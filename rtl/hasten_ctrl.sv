// Control logic of hasten-lock: sequencer, digital loop filter, lock detector and registers.
// The loop filter, gear, lock and sequencer logic run on the falling edge of clk_ref, half a cycle
// after the detector samples, so pd_sign reaches the fine code without a further cycle of latency.
// The register port runs on the rising edge, and every crossing between the two edges is a plain
// half-cycle path on the same clock. The fmon counters of the lock check, the band search and the
// monitor, and the reference watchdog, run on clk_mon.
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

  localparam int RUN_LIMIT       = 12;
  localparam int GEAR_ONES_LIMIT = 4;

  // True lock with sample noise shows chains of up to 11 runs of one, the false point 30 a window.
  localparam int LOCK_ONES_LIMIT = 16;

  logic        rst_sync_n;

  // register fields
  logic        enable;
  logic        preset;
  logic [1:0]  ctrl_nsel;
  logic        restart;
  logic [5:0]  settle_units;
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
  logic        shift;
  logic        recentre;
  logic [7:0]  lock_count;
  logic        window_toggle;
  /* verilator lint_on UNUSEDSIGNAL */

  logic        frozen;
  logic        one_sided;
  logic        load;
  logic        load_preset_fine;
  logic        inner_bound;
  logic        acquiring;
  logic        tracking;
  logic        window_active;
  logic        near_end;

  // The falling-edge logic gets each sign-dependent event for both values of the sign, and pd_sign
  // selects at its registers.
  logic [1:0]       change;
  logic [1:0]       long_end;
  logic [1:0]       ones_gear;
  logic [1:0]       ones_lock;
  logic [1:0][5:0]  run_length;
  logic [1:0]       start_cold;
  logic [1:0]       start_preset;
  logic [1:0]       start_relock;
  logic [1:0]       relock_held;
  logic [1:0]       step_back;
  logic [1:0]       recentre_by_sign;
  logic [1:0]       restore_integrator;
  logic [1:0]       track_entry;
  logic [1:0]       at_rail;
  logic [1:0]       lock_found;
  logic [1:0]       loss;
  logic [1:0]       long_run;
  logic        loss_sticky;
  logic        restarted;
  logic        window_level;
  logic [7:0]  count_held;
  logic        done_toggle;

  logic [7:0]  mon_thr;
  logic        lock_release_n;
  logic        ref_toggle;
  logic        lost_toggle;
  logic [1:0]  lost_sync;
  logic        lost_seen;
  logic        ref_back;
  logic        searching;
  logic        monitor_run;
  logic [4:0]  search_band;
  logic        search_done;
  logic        search_missing;
  logic        search_level;
  logic [7:0]  search_count;
  logic        search_toggle;
  logic        monitor_level;
  logic [11:0] monitor_count;
  logic        monitor_gap;
  logic        monitor_toggle;
  logic        fault_event;
  logic        monitor_hold;
  logic [11:0] mon_count;
  logic        mon_valid;

  // reference edges for the watchdog
  always_ff @(posedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= !ref_toggle;
  end

  // Each loss reaches clk_ref as a toggle once the reference has returned, and its change is the one
  // cycle of ref_back. A level would stay high while a stopped fmon can't clear it.
  always_ff @(negedge clk_ref or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      lost_sync <= 2'b00;
      lost_seen <= 1'b0;
    end else begin
      lost_sync <= {lost_sync[0], lost_toggle};
      lost_seen <= lost_sync[1];
    end
  end

  assign ref_back = lost_sync[1] != lost_seen;

  hasten_reset_sync u_lock_release (
    .clk        (clk_ref),
    .rst_n      (rst_n && !ref_lost),
    .rst_sync_n (lock_release_n)
  );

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
    .settle_units (settle_units),
    .gain_acq     (gain_acq),
    .gain_trk     (gain_trk),
    .gear         (gear),
    .codes_band   (codes_band),
    .codes_fine   (codes_fine),
    .mon_thr      (mon_thr),
    .band         (band),
    .state        (state),
    .lock         (lock),
    .loss_sticky  (loss_sticky),
    .freq_fault   (freq_fault),
    .cal_fail     (cal_fail),
    .ref_lost     (ref_lost),
    .restarted    (restarted),
    .integer_part (integrator[15:8]),
    .mon_count    (mon_count),
    .mon_valid    (mon_valid)
  );

  hasten_sign_runs #(
    .GEAR_ONES_LIMIT (GEAR_ONES_LIMIT),
    .LOCK_ONES_LIMIT (LOCK_ONES_LIMIT)
  ) u_sign_runs (
    .clk        (clk_ref),
    .rst_n      (rst_sync_n),
    .pd_sign    (pd_sign),
    .sign_q     (sign_sampled),
    .change     (change),
    .long_end   (long_end),
    .ones_gear  (ones_gear),
    .ones_lock  (ones_lock),
    .run_length (run_length)
  );

  hasten_seq u_seq (
    .clk                (clk_ref),
    .rst_n              (rst_sync_n),
    .lock_release_n     (lock_release_n),
    .enable             (enable),
    .preset             (preset),
    .restart            (restart),
    .ctrl_nsel          (ctrl_nsel),
    .settle_units       (settle_units),
    .pd_sign            (pd_sign),
    .track_entry_by_sign (track_entry),
    .at_rail_by_sign    (at_rail),
    .near_end           (near_end),
    .lock_found_by_sign (lock_found),
    .loss_by_sign       (loss),
    .long_run_by_sign   (long_run),
    .frozen             (frozen),
    .one_sided          (one_sided),
    .search_done        (search_done),
    .search_missing     (search_missing),
    .fault_event        (fault_event),
    .freq_fault         (freq_fault),
    .ref_back           (ref_back),
    .state              (state),
    .load               (load),
    .load_preset_fine   (load_preset_fine),
    .start_cold_by_sign   (start_cold),
    .start_preset_by_sign (start_preset),
    .start_relock_by_sign (start_relock),
    .relock_held_by_sign  (relock_held),
    .step_back_by_sign    (step_back),
    .recentre_by_sign     (recentre_by_sign),
    .recentre           (recentre),
    .inner_bound        (inner_bound),
    .restore_integrator_by_sign (restore_integrator),
    .acquiring          (acquiring),
    .tracking           (tracking),
    .window_active      (window_active),
    .searching          (searching),
    .monitor_run        (monitor_run),
    .nsel               (nsel),
    .bias_en            (bias_en),
    .lock               (lock),
    .cal_fail           (cal_fail),
    .loss_sticky        (loss_sticky),
    .restarted          (restarted)
  );

  hasten_dlf u_dlf (
    .clk                (clk_ref),
    .rst_n              (rst_sync_n),
    .load               (load),
    .load_preset_fine   (load_preset_fine),
    .start_cold         (start_cold),
    .start_preset       (start_preset),
    .start_relock       (start_relock),
    .relock_held        (relock_held),
    .step_back          (step_back),
    .recentre           (recentre_by_sign),
    .inner_bound        (inner_bound),
    .restore_integrator (restore_integrator),
    .acquiring          (acquiring),
    .tracking           (tracking),
    .pd_sign            (pd_sign),
    .change             (change),
    .long_end           (long_end),
    .ones_limit         (ones_gear),
    .codes_band         (searching ? search_band : codes_band),
    .codes_fine         (codes_fine),
    .gain_acq           (gain_acq),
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
    .at_rail            (at_rail),
    .near_end           (near_end),
    .one_sided          (one_sided)
  );

  hasten_lock_detect #(
    .RUN_LIMIT (RUN_LIMIT)
  ) u_lock_detect (
    .clk           (clk_ref),
    .rst_n         (rst_sync_n),
    .window_active (window_active),
    .tracking      (tracking),
    .pd_sign       (pd_sign),
    .change_by_sign     (change),
    .ones_limit_by_sign (ones_lock),
    .run_length_by_sign (run_length),
    .window_last   (gear[7:3]),
    .least_changes (gear[11:8]),
    .loss_half_run (gear[15:12]),
    .nsel          (nsel),
    .monitor_hold  (monitor_hold),
    .count_held    (count_held),
    .done_toggle   (done_toggle),
    .window_level  (window_level),
    .lock_count    (lock_count),
    .lock_found    (lock_found),
    .loss          (loss),
    .long_run      (long_run)
  );

  // The counter's reset is released through its own synchroniser on clk_mon.
  hasten_lock_count u_lock_count (
    .clk_mon      (clk_mon),
    .rst_n        (rst_n),
    .window_level (window_level),
    .count_held   (count_held),
    .done_toggle  (done_toggle)
  );

  hasten_band_search u_band_search (
    .clk          (clk_ref),
    .rst_n        (rst_sync_n),
    .active       (searching),
    .nsel         (nsel),
    .count_held   (search_count),
    .done_toggle  (search_toggle),
    .window_level (search_level),
    .band         (search_band),
    .done         (search_done),
    .missing      (search_missing)
  );

  hasten_lock_count u_search_count (
    .clk_mon      (clk_mon),
    .rst_n        (rst_n),
    .window_level (search_level),
    .count_held   (search_count),
    .done_toggle  (search_toggle)
  );

  hasten_monitor u_monitor (
    .clk           (clk_ref),
    .rst_n         (rst_sync_n),
    .run           (monitor_run),
    .clear         (state == 3'd0),
    .nsel          (nsel),
    .threshold     (mon_thr),
    .count_held    (monitor_count),
    .gap_held      (monitor_gap),
    .done_toggle   (monitor_toggle),
    .window_level  (monitor_level),
    .freq_fault    (freq_fault),
    .lock_hold     (monitor_hold),
    .fault_event   (fault_event),
    .last_count    (mon_count),
    .last_valid    (mon_valid),
    .window_toggle (window_toggle)
  );

  hasten_mon_count u_mon_count (
    .clk_mon      (clk_mon),
    .rst_n        (rst_n),
    .ref_toggle   (ref_toggle),
    .window_level (monitor_level),
    .ref_lost     (ref_lost),
    .lost_toggle  (lost_toggle),
    .count_held   (monitor_count),
    .gap_held     (monitor_gap),
    .done_toggle  (monitor_toggle)
  );

endmodule

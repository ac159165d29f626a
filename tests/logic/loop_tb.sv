// Self-checking logic testbench, closed around the behavioural loop or fed recorded sign patterns
`timescale 1ns / 1ps

module loop_tb;

  localparam logic [2:0] RESET       = 3'd0;
  localparam logic [2:0] BIAS_SETTLE = 3'd1;
  localparam logic [2:0] BAND_SEARCH = 3'd2;
  localparam logic [2:0] ACQUIRE     = 3'd3;
  localparam logic [2:0] TRACK       = 3'd4;
  localparam logic [2:0] LOCK        = 3'd5;
  localparam logic [2:0] FAIL        = 3'd6;

  localparam logic [2:0] ADDR_CTRL      = 3'd0;
  localparam logic [2:0] ADDR_GAIN_ACQ  = 3'd1;
  localparam logic [2:0] ADDR_GAIN_TRK  = 3'd2;
  localparam logic [2:0] ADDR_CODES     = 3'd4;
  localparam logic [2:0] ADDR_MON_COUNT = 3'd5;
  localparam logic [2:0] ADDR_STATUS    = 3'd7;

  // CTRL values: enable, preset, nsel = 2'b10, and 32 cycles of BIAS_SETTLE
  localparam logic [15:0] CTRL_COLD   = 16'h0409;
  localparam logic [15:0] CTRL_PRESET = 16'h040b;
  localparam logic [15:0] CTRL_SETTLE = 16'h0400;

  // One period of the signs recorded from the behavioural loop in lock, noiseless, with the target at
  // fine 120.354 (position 8 of the 24-point sweep), earliest first. It holds three isolated runs of
  // one, which true lock must accept.
  localparam int          LOCK_PATTERN_LENGTH = 48;
  localparam logic [47:0] LOCK_PATTERN        = 48'b001110010011100011100100111000111000111001001110;

  // cycles from a window's end to its fmon count in the clk_ref domain, at 100 MHz
  localparam int COUNT_RETURN_LIMIT = 6;

  // dut and loop
  logic        clk_ref      = 1'b0;
  logic        rst_n        = 1'b0;
  logic        clk_mon;
  logic [2:0]  reg_addr     = 3'd0;
  logic [15:0] reg_wdata    = 16'd0;
  logic        reg_we       = 1'b0;
  logic        pattern_mode = 1'b1;
  logic        pattern_sign = 1'b0;
  logic        model_sign;
  logic        pd_sign;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [1:0]  nsel;
  logic        bias_en;
  logic        lock;
  logic        freq_fault;
  logic        cal_fail;
  logic        ref_lost;

  assign pd_sign = pattern_mode ? pattern_sign : model_sign;

  // the reference can stop low and resume on its own grid
  bit ref_stopped = 1'b0;
  always #10 clk_ref = ref_stopped ? 1'b0 : ~clk_ref;

  hasten_ctrl dut (
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .pd_sign    (pd_sign),
    .clk_mon    (clk_mon),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_we),
    .reg_rdata  (reg_rdata),
    .band       (band),
    .fine       (fine),
    .nsel       (nsel),
    .bias_en    (bias_en),
    .lock       (lock),
    .freq_fault (freq_fault),
    .cal_fail   (cal_fail),
    .ref_lost   (ref_lost)
  );

  loop_model model (
    .clk_ref    (clk_ref),
    .band       (band),
    .fine       (fine),
    .nsel       (nsel),
    .fmon_ideal (pattern_mode),
    .sign       (model_sign),
    .fmon       (clk_mon)
  );

  // bookkeeping on the falling edge, beside the loop filter
  int   cycle = 0;
  int   shifts = 0;
  logic sign_at_edge = 1'b0;
  logic [2:0] state_at_edge = RESET;
  real  last_fall = 0.0;

  always @(negedge clk_ref) begin
    last_fall = $realtime;
    cycle <= cycle + 1;
    if (dut.shift)
      shifts <= shifts + 1;
    sign_at_edge  <= pd_sign;
    state_at_edge <= dut.state;
  end

  // bracketing check: fine must follow floor(I) and the sign taken half a cycle after the sample
  bit check_bracket = 1'b0;
  int bracket_checks = 0;
  int bracket_errors = 0;
  int bracket_low = 0;
  int bracket_high = 0;
  int fine_timing_errors = 0;

  always @(posedge clk_ref) begin
    if (check_bracket && (state_at_edge == TRACK || state_at_edge == LOCK)) begin
      int expected;
      expected = int'(dut.integrator[15:8]) + int'(sign_at_edge);
      if (expected > 255) expected = 255;
      bracket_checks++;
      if (int'(fine) != expected) bracket_errors++;
      if (int'(fine) == int'(dut.integrator[15:8])) bracket_low++;
      else bracket_high++;
    end
  end

  always @(fine) begin
    if (check_bracket && ($realtime - last_fall > 0.1 || clk_ref !== 1'b0))
      fine_timing_errors++;
  end

  // results
  int cases = 0;
  int failures = 0;
  int cal_fail_cases = 0;

  // Lock checker, in every case. A rise of lock followed by a fall within 64 cycles is a glitch, and so
  // is a fall of lock that the sequencer does not act on with sticky loss: on the same falling edge, or
  // for a fall by ref_lost while the reference is stopped, before lock rises again. A fall in reset or
  // into RESET (a restart or enable cleared) is neither.
  localparam int GLITCH_CYCLES = 64;
  int lock_glitches = 0;
  int case_glitches_from = 0;
  int lock_rise_cycle = -1000000;
  int lock_fall_cycle = 0;
  bit lock_fall_pending = 1'b0;
  bit lock_fall_by_loss = 1'b0;

  task automatic lock_glitch(input string why);
    lock_glitches++;
    $display("lock glitch: %s, cycle %0d", why, cycle);
  endtask

  always @(lock) begin
    if (lock === 1'b1) begin
      if (lock_fall_pending)
        lock_glitch($sformatf("lock rose again %0d cycles after a fall with the sequencer still in LOCK",
                              cycle - lock_fall_cycle));
      lock_fall_pending = 1'b0;
      lock_rise_cycle = cycle;
    end else if (lock === 1'b0 && rst_n === 1'b1) begin
      lock_fall_pending = 1'b1;
      lock_fall_by_loss = ref_lost === 1'b1;
      lock_fall_cycle = cycle;
    end
  end

  always @(negedge clk_ref) begin
    #0.5;
    if (lock_fall_pending && rst_n === 1'b1 && (dut.state != LOCK || !lock_fall_by_loss)) begin
      lock_fall_pending = 1'b0;
      if (dut.state == LOCK)
        lock_glitch("lock fell with the sequencer staying in LOCK");
      else if (dut.state != RESET) begin
        if (!dut.loss_sticky)
          lock_glitch("lock fell without sticky loss");
        if (lock_fall_cycle - lock_rise_cycle < GLITCH_CYCLES)
          lock_glitch($sformatf("lock fell %0d cycles after it rose", lock_fall_cycle - lock_rise_cycle));
      end
    end
  end

  always @(negedge rst_n) begin
    lock_fall_pending = 1'b0;
    lock_rise_cycle = -1000000;
  end

  task automatic report(input string name, input bit ok, input string why);
    cases++;
    if (lock_glitches != case_glitches_from) begin
      ok = 1'b0;
      why = {why, $sformatf(" %0d lock glitches", lock_glitches - case_glitches_from)};
      case_glitches_from = lock_glitches;
    end
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, why);
    end
  endtask

  // bench tasks
  task automatic bench_reset(input real start_error_ps);
    rst_n        = 1'b0;
    reg_we       = 1'b0;
    pattern_mode = 1'b1;
    pattern_sign = 1'b0;
    check_bracket = 1'b0;
    model.target_drift = 0.0;
    model.fmon_offset  = 0.0;
    model.fmon_stopped = 1'b0;
    model.fmon_delay_ns = 0.0;
    model.fine_stuck   = 1'b0;
    model.sample_noise_ps = 0.0;
    ref_stopped        = 1'b0;
    repeat (3) @(posedge clk_ref);
    #2 rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    #1 model.error = start_error_ps / model.ref_period_ps;
  endtask

  task automatic reg_write(input logic [2:0] addr, input logic [15:0] data);
    @(negedge clk_ref);
    #2;
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge clk_ref);
    #1 reg_we = 1'b0;
  endtask

  // A read returns the live values that the register block samples on the next rising edge, so it
  // waits for that edge unless an earlier read already did in this cycle. The sign of that cycle is
  // still due, and the next play sets it without waiting for another edge.
  realtime read_edge = -100.0;

  task automatic reg_read(input logic [2:0] addr, output logic [15:0] data);
    reg_addr = addr;
    if ($realtime - read_edge >= 2.0) begin
      @(posedge clk_ref);
      read_edge = $realtime;
    end
    #0.5 data = reg_rdata;
  endtask

  // one sign for the next falling edge, valid 3 ns after the rising one
  task automatic play(input logic value);
    if ($realtime - read_edge < 3.0)
      #(read_edge + 3.0 - $realtime);
    else begin
      @(posedge clk_ref);
      #3;
    end
    pattern_sign = value;
  endtask

  // runs of two end in a sign change every second cycle, which shifts a gear at every change
  task automatic play_to(input logic [2:0] target, input int max_cycles, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < max_cycles; i++) begin
      play(i % 4 < 2);
      if (dut.state == target) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  task automatic start_cold(input logic [4:0] start_band);
    reg_write(ADDR_CODES, {3'd0, 8'd128, start_band});
    reg_write(ADDR_CTRL, CTRL_COLD);
  endtask

  task automatic start_preset(input logic [4:0] start_band, input logic [7:0] start_fine);
    reg_write(ADDR_CODES, {3'd0, start_fine, start_band});
    reg_write(ADDR_CTRL, CTRL_PRESET);
  endtask

  // closed loop with the model until LOCK or FAIL
  task automatic loop_to_lock(input int max_cycles, output int track_at, output int lock_at);
    int start;
    start = cycle;
    track_at = -1;
    lock_at = -1;
    pattern_mode = 1'b0;
    for (int i = 0; i < max_cycles; i++) begin
      @(posedge clk_ref);
      if (track_at < 0 && dut.state == TRACK) track_at = cycle - start;
      if (dut.state == LOCK) begin
        lock_at = cycle - start;
        break;
      end
      if (dut.state == FAIL) break;
    end
  endtask

  // cycles in lock without a drop; returns the number of drops
  task automatic hold_lock(input int length, output int drops);
    drops = 0;
    for (int i = 0; i < length; i++) begin
      @(posedge clk_ref);
      if (!lock) drops++;
    end
  endtask

  // lock 4 LSB further in, then let the target drift out to its level and hold it there
  task automatic lock_at_level(input real level, output int track_at, output int lock_at, output int drops,
                               output real held, output logic [4:0] held_band);
    lock_at_level_from(level, 4.0, track_at, lock_at, drops, held, held_band);
  endtask

  // as lock_at_level, from a lock further in, with the target drifting a hundredth of an LSB a cycle
  task automatic lock_at_level_from(input real level, input real distance, output int track_at, output int lock_at,
                                    output int drops, output real held, output logic [4:0] held_band);
    int more;
    real inward;
    bench_reset(300.0);
    inward = level > 128.0 ? -distance : distance;
    model.target_band = 16.0;
    model.target_fine = level + inward;
    start_preset(5'd16, 8'(int'($floor(level + inward))));
    loop_to_lock(4000, track_at, lock_at);
    model.target_drift = -inward / (100.0 * distance);
    hold_lock(int'(100.0 * distance), drops);
    model.target_drift = 0.0;
    model.target_fine = level;
    hold_lock(500, more);
    drops += more;
    held = real'(dut.integrator) / 256.0;
    held_band = band;
  endtask

  // lock, move the divided clock by a share of a period, and time the relock after the loss
  task automatic step_and_relock(input real share, output int track_at, output int lock_at, output int drops,
                                 output real held, output bit lost, output int relock_at, output int more,
                                 output real relocked);
    loop_to_lock(4000, track_at, lock_at);
    hold_lock(300, drops);
    held = real'(dut.integrator) / 256.0;
    #1;
    model.error = model.error + share;
    lost = 1'b0;
    relock_at = -1;
    for (int i = 1; i <= 3000 && relock_at < 0; i++) begin
      @(posedge clk_ref);
      if (dut.state == ACQUIRE) lost = 1'b1;
      if (lost && lock) relock_at = i;
      if (dut.state == FAIL) break;
    end
    hold_lock(300, more);
    relocked = real'(dut.integrator) / 256.0;
  endtask

  // as hold_lock, with the mean of I over the held cycles
  task automatic hold_lock_mean(input int length, output int drops, output real mean);
    real sum = 0.0;
    drops = 0;
    for (int i = 0; i < length; i++) begin
      @(posedge clk_ref);
      if (!lock) drops++;
      sum += real'(dut.integrator) / 256.0;
    end
    mean = sum / real'(length);
  endtask

  // one sign, then wait until the falling edge has taken it
  task automatic play_settled(input logic value);
    play(value);
    @(negedge clk_ref);
    #1;
  endtask

  // isolated runs of one (a single sign between two runs of two or more) in a cyclic pattern
  function automatic int isolated_ones(input logic [47:0] pattern, input int length);
    int count = 0;
    for (int i = 0; i < length; i++) begin
      logic earlier2, earlier, here, later, later2;
      earlier2 = pattern[(i + 2) % length];
      earlier  = pattern[(i + 1) % length];
      here     = pattern[i];
      later    = pattern[(i + length - 1) % length];
      later2   = pattern[(i + length - 2) % length];
      if (here != earlier && here != later && earlier == earlier2 && later == later2) count++;
    end
    return count;
  endfunction

  function automatic bit at_rail();
    return dut.integrator == 16'h0000 || dut.integrator == 16'hffff;
  endfunction

  function automatic real target_for_offset(input real fraction);
    return 128.0 + fraction * model.ref_period_ps / model.lsb_ps;
  endfunction

  // the target as a fine code of the band in use (a higher band is slower)
  function automatic real target_here();
    return model.target_fine + (model.target_band - real'(band)) * model.band_lsb;
  endfunction

  // the DCO's offset from the target in fine LSB, positive when fast
  function automatic real offset_lsb();
    return target_here() - real'(fine);
  endfunction

  // R1: cold start through seven gear shifts to TRACK and LOCK
  task automatic case_r1_cold_start();
    real offsets [4] = '{0.005, -0.005, 0.005, -0.005};
    real starts  [4] = '{0.0, 0.0, 6000.0, -4000.0};
    bit  ok = 1'b1;
    string why = "";
    for (int run = 0; run < 4; run++) begin
      int track_at, lock_at, shifts_at_track, drops, start;
      bit visited_search;
      bench_reset(starts[run]);
      model.target_band = 16.0;
      model.target_fine = target_for_offset(offsets[run]);
      start_cold(5'd16);
      start = shifts;
      pattern_mode = 1'b0;
      visited_search = 1'b0;
      track_at = -1;
      lock_at = -1;
      shifts_at_track = -1;
      for (int i = 0; i < 6000; i++) begin
        @(posedge clk_ref);
        if (dut.state == BAND_SEARCH) visited_search = 1'b1;
        if (track_at < 0 && dut.state == TRACK) begin
          track_at = i;
          shifts_at_track = shifts - start;
        end
        if (dut.state == LOCK) begin
          lock_at = i;
          break;
        end
      end
      hold_lock(1000, drops);
      $display("r1 run %0d: offset %.2f %%, start error %.0f ps, TRACK at cycle %0d, LOCK at cycle %0d, shifts %0d, drops %0d",
               run, offsets[run] * 100.0, starts[run], track_at, lock_at, shifts_at_track, drops);
      if (!visited_search || track_at < 0 || lock_at < 0 || shifts_at_track != 7 || drops != 0) begin
        ok = 1'b0;
        why = $sformatf("run %0d: track %0d lock %0d shifts %0d drops %0d", run, track_at, lock_at,
                        shifts_at_track, drops);
      end
    end
    report("r1_cold_start", ok, why);
  endtask

  // R1 over the fine range: cold starts from fine 128 at offsets up to 5 % and four start phases
  task automatic case_r1_capture_range();
    real offsets [12] = '{0.005, -0.005, 0.01, -0.01, 0.02, -0.02, 0.03, -0.03, 0.04, -0.04, 0.05, -0.05};
    bit  ok = 1'b1;
    string why = "";
    int worst_lock = 0;
    int recentred = 0;
    real worst_error = 0.0;
    for (int run = 0; run < 12; run++) begin
      for (int phase = 0; phase < 4; phase++) begin
        int track_at, lock_at, drops;
        real error, mean;
        bench_reset(real'(phase) * 5000.0);
        model.target_band = 16.0;
        model.target_fine = target_for_offset(offsets[run]);
        start_cold(5'd16);
        loop_to_lock(6000, track_at, lock_at);
        hold_lock_mean(2000, drops, mean);
        error = mean - target_here();
        if (error < 0.0) error = -error;
        if (lock_at > worst_lock) worst_lock = lock_at;
        if (error > worst_error) worst_error = error;
        if (band != 5'd16) recentred++;
        if (lock_at < 0 || drops != 0 || error > 0.5) begin
          ok = 1'b0;
          why = {why, $sformatf(" %.1f %% phase %0d", offsets[run] * 100.0, phase)};
          $display("r1 capture: %.1f %% phase %0d, LOCK at %0d, drops %0d, band %0d, mean I %.3f, target %.3f",
                   offsets[run] * 100.0, phase, lock_at, drops, band, mean, target_here());
        end
      end
    end
    $display("r1 capture: offsets to 5 %% of either sign, 4 start phases, LOCK by cycle %0d, mean I within %.2f LSB of the target, %0d of 48 on the next band",
             worst_lock, worst_error, recentred);
    report("r1_capture_range", ok, why);
  endtask

  task automatic gains_at_track(input logic [15:0] gain_trk, output int kp_before, output int ki_before,
                                output int kp_entry, output int ki_entry, output int entry);
    bench_reset(0.0);
    model.target_band = 16.0;
    model.target_fine = target_for_offset(0.005);
    if (gain_trk != 16'h0040) reg_write(ADDR_GAIN_TRK, gain_trk);
    start_cold(5'd16);
    pattern_mode = 1'b0;
    entry = -1;
    kp_before = -1;
    ki_before = -1;
    kp_entry = -1;
    ki_entry = -1;
    for (int i = 0; i < 6000; i++) begin
      @(posedge clk_ref);
      if (dut.state == TRACK) begin
        entry = i;
        kp_entry = int'(dut.kp_log);
        ki_entry = int'(dut.ki_log);
        break;
      end
      kp_before = int'(dut.kp_log);
      ki_before = int'(dut.ki_log);
    end
  endtask

  task automatic case_r2_track_gains();
    int kp_before, ki_before, kp_entry, ki_entry, entry;
    bit ok = 1'b1;
    string why = "";

    // default GAIN_TRK: Kp 2 and Ki 1/8 just before, Kp 1 and Ki 1/16 on entry
    gains_at_track(16'h0040, kp_before, ki_before, kp_entry, ki_entry, entry);
    $display("r2 default: before TRACK log2 Kp %0d, Ki 2^(%0d-8); on entry log2 Kp %0d, Ki 2^(%0d-8)",
             kp_before, ki_before, kp_entry, ki_entry);
    if (entry < 0 || kp_before != 1 || ki_before != 5 || kp_entry != 0 || ki_entry != 4) begin
      ok = 1'b0;
      why = "default gains";
    end

    // a different GAIN_TRK Ki shows the entry loads the register rather than halving once more
    gains_at_track(16'h0030, kp_before, ki_before, kp_entry, ki_entry, entry);
    $display("r2 GAIN_TRK Ki 1/32: before TRACK log2 Kp %0d, Ki 2^(%0d-8); on entry log2 Kp %0d, Ki 2^(%0d-8)",
             kp_before, ki_before, kp_entry, ki_entry);
    if (entry < 0 || kp_before != 1 || ki_before != 5 || kp_entry != 0 || ki_entry != 3) begin
      ok = 1'b0;
      why = {why, " loaded gains"};
    end
    report("r2_track_gains", ok, why);
  endtask

  // R3: bracketing codes on the falling edge, then the noiseless TIE sweep
  task automatic case_r3_bracketing();
    int track_at, lock_at;
    bit ok;
    bench_reset(300.0);
    model.target_band = 16.0;
    model.target_fine = 120.37;
    start_preset(5'd16, 8'd120);
    loop_to_lock(2000, track_at, lock_at);
    bracket_checks = 0;
    bracket_errors = 0;
    bracket_low = 0;
    bracket_high = 0;
    fine_timing_errors = 0;
    check_bracket = 1'b1;
    repeat (2000) @(posedge clk_ref);
    check_bracket = 1'b0;
    $display("r3 bracketing: %0d checks, %0d errors, %0d at floor(I), %0d at floor(I) + 1, %0d off the falling edge",
             bracket_checks, bracket_errors, bracket_low, bracket_high, fine_timing_errors);
    ok = lock_at >= 0 && bracket_checks >= 1900 && bracket_errors == 0 && fine_timing_errors == 0
         && bracket_low > 100 && bracket_high > 100;
    report("r3_bracketing", ok, "codes do not bracket I on the falling edge");
  endtask

  // noiseless limit cycle at 24 sub-LSB positions of the target, at both ends of the DCO gain
  task automatic case_r3_tie_sweep();
    localparam int POSITIONS = 24;
    real gains [2] = '{8.75, 10.0};
    real worst = 0.0;
    real worst_target = 0.0;
    real worst_gain = 0.0;
    bit  ok = 1'b1;
    string why = "";
    for (int g = 0; g < 2; g++) begin
      for (int k = 0; k < POSITIONS; k++) begin
        int track_at, lock_at, drops, more;
        real tie;
        bench_reset(300.0);
        model.lsb_ps = gains[g];
        model.target_band = 16.0;
        model.target_fine = 120.0 + (real'(k) + 0.5) / real'(POSITIONS);
        start_preset(5'd16, 8'd120);
        loop_to_lock(4000, track_at, lock_at);
        hold_lock(1500, drops);
        model.clear_tie();
        hold_lock(1024, more);
        drops += more;
        tie = model.tie_max_ps - model.tie_min_ps;
        $display("r3 sweep: %.2f ps per LSB, target %.3f, LOCK at cycle %0d, drops %0d, I %.3f, TIE %.1f ps pp",
                 gains[g], model.target_fine, lock_at, drops, real'(dut.integrator) / 256.0, tie);
        if (lock_at < 0 || drops != 0) begin
          ok = 1'b0;
          why = $sformatf("no steady lock at %.3f", model.target_fine);
        end
        if (tie > worst) begin
          worst = tie;
          worst_target = model.target_fine;
          worst_gain = gains[g];
        end
      end
    end
    model.lsb_ps = 9.0;
    $display("r3 sweep: worst TIE %.1f ps pp at target %.3f and %.2f ps per LSB", worst, worst_target,
             worst_gain);
    $display("tie_pp_worst_ps = %.1f", worst);
    if (worst > 50.0) begin
      ok = 1'b0;
      why = {why, " limit cycle above 50 ps"};
    end
    report("r3_tie_sweep", ok, why);
  endtask

  // runs of alternating signs, lengths taken cyclically from four-bit fields, first in the lowest
  task automatic play_runs(input logic [19:0] lengths, input int count, input int max_cycles,
                           input logic [2:0] target, output bit reached);
    logic value;
    int played;
    value = 1'b1;
    played = 0;
    reached = 1'b0;
    for (int i = 0; played < max_cycles && !reached; i++) begin
      for (int j = 0; j < int'(lengths[4 * (i % count) +: 4]); j++) begin
        play(value);
        played++;
      end
      value = !value;
      reached = dut.state == target;
    end
  endtask

  // R1: a gear shifts after two long runs end, four runs of one in a row clear the count, fewer don't
  task automatic case_r1_gear_rule();
    int start;
    bit reached, ok = 1'b1;
    string why = "";

    bench_reset(0.0);
    start_cold(5'd16);
    start = shifts;
    play_runs(20'h11112, 5, 1200, TRACK, reached);
    $display("r1 gear rule, a long run then four runs of one: %0d shifts in 1200 cycles, TRACK reached %0d",
             shifts - start, reached);
    if (reached || shifts != start) begin
      ok = 1'b0;
      why = "four runs of one did not clear the count";
    end

    bench_reset(0.0);
    start_cold(5'd16);
    start = shifts;
    play_runs(20'h01112, 4, 1200, TRACK, reached);
    $display("r1 gear rule, a long run then three runs of one: %0d shifts, TRACK reached %0d", shifts - start,
             reached);
    if (!reached || shifts - start != 7) begin
      ok = 1'b0;
      why = {why, " three runs of one cleared the count"};
    end

    bench_reset(0.0);
    start_cold(5'd16);
    start = shifts;
    play_runs(20'h00012, 2, 1200, TRACK, reached);
    $display("r1 gear rule, long runs with isolated runs of one: %0d shifts, TRACK reached %0d", shifts - start,
             reached);
    if (!reached || shifts - start != 7) begin
      ok = 1'b0;
      why = {why, " an isolated run of one cleared the count"};
    end
    report("r1_gear_rule", ok, why);
  endtask

  // R4: the detector's false point, with signs alternating every cycle, must not lock
  task automatic case_r4_false_point();
    bit ok = 1'b1;
    string why = "";
    int start, tracked, locked;
    bit reached;

    // cold start
    bench_reset(0.0);
    start_cold(5'd16);
    start = shifts;
    tracked = 0;
    locked = 0;
    for (int i = 0; i < 2000; i++) begin
      play(i % 2 == 0);
      if (dut.state == TRACK || dut.state == LOCK) tracked++;
      if (lock) locked++;
    end
    $display("r4 false point, cold start: %0d gear shifts, %0d cycles in TRACK or LOCK, %0d locked",
             shifts - start, tracked, locked);
    if (shifts != start || tracked != 0 || locked != 0) begin
      ok = 1'b0;
      why = "cold start left ACQUIRE";
    end

    // preset start
    bench_reset(0.0);
    start_preset(5'd16, 8'd120);
    start = shifts;
    tracked = 0;
    locked = 0;
    for (int i = 0; i < 2000; i++) begin
      play(i % 2 == 0);
      if (dut.state == TRACK || dut.state == LOCK) tracked++;
      if (lock) locked++;
    end
    $display("r4 false point, preset start: %0d gear shifts, %0d cycles in TRACK or LOCK, %0d locked",
             shifts - start, tracked, locked);
    if (shifts != start || tracked != 0 || locked != 0) begin
      ok = 1'b0;
      why = {why, " preset start left ACQUIRE"};
    end

    // already in TRACK: the lock detector alone must refuse it
    bench_reset(0.0);
    start_cold(5'd16);
    play_to(TRACK, 800, reached);
    tracked = 0;
    locked = 0;
    for (int i = 0; i < 2000; i++) begin
      play(i % 2 == 0);
      if (dut.state == TRACK) tracked++;
      if (lock) locked++;
    end
    $display("r4 false point in TRACK: reached %0d, %0d cycles in TRACK, %0d locked", reached, tracked,
             locked);
    if (!reached || tracked != 2000 || locked != 0) begin
      ok = 1'b0;
      why = {why, " lock detector accepted alternating signs"};
    end
    report("r4_false_point", ok, why);
  endtask

  // R4: true lock with isolated runs of one locks, and a run of 12 in every window does not
  task automatic case_r4_true_lock();
    bit ok = 1'b1;
    string why = "";
    bit reached;
    int lock_at, drops, isolated, locked;
    logic [31:0] window;
    logic value;

    isolated = isolated_ones(LOCK_PATTERN, LOCK_PATTERN_LENGTH);
    bench_reset(0.0);
    start_cold(5'd16);
    play_to(TRACK, 800, reached);
    lock_at = -1;
    window = '0;
    for (int i = 0; i < 200; i++) begin
      value = LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - i % LOCK_PATTERN_LENGTH];
      play_settled(value);
      window = {window[30:0], value};
      if (dut.state == LOCK) begin
        lock_at = i + 1;
        break;
      end
    end
    drops = 0;
    for (int i = lock_at; i < lock_at + 1000; i++) begin
      play(LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - i % LOCK_PATTERN_LENGTH]);
      if (!lock) drops++;
    end
    $display("r4 true lock: pattern has %0d isolated runs of one in %0d signs, LOCK after %0d signs in TRACK, last 32 signs %b, drops %0d",
             isolated, LOCK_PATTERN_LENGTH, lock_at, window, drops);
    // the first window takes the 32 signs after the first cycle of TRACK, and its fmon count returns
    // a few cycles later
    if (!reached || isolated < 2 || lock_at < 33 || lock_at > 33 + COUNT_RETURN_LIMIT || drops != 0) begin
      ok = 1'b0;
      why = "recorded lock pattern did not lock at the end of the first window";
    end

    // a run of 11 in every 32 signs still locks
    bench_reset(0.0);
    start_cold(5'd16);
    play_to(TRACK, 800, reached);
    window = 32'b11111111111001100110011001100000;
    lock_at = -1;
    for (int i = 0; i < 200 && lock_at < 0; i++) begin
      play_settled(window[31 - i % 32]);
      if (dut.state == LOCK) lock_at = i + 1;
    end
    $display("r4 run of 11 in every window: reached %0d, LOCK after %0d signs in TRACK", reached, lock_at);
    if (!reached || lock_at < 0) begin
      ok = 1'b0;
      why = {why, " a run of 11 forbade lock"};
    end

    // a run of 12 in every 32 signs
    bench_reset(0.0);
    start_cold(5'd16);
    play_to(TRACK, 800, reached);
    locked = 0;
    window = 32'b11111111111100110011001100110000;
    for (int i = 0; i < 2000; i++) begin
      play(window[31 - i % 32]);
      if (lock || dut.state != TRACK) locked++;
    end
    $display("r4 run of 12 in every window: reached %0d, %0d cycles locked or out of TRACK", reached, locked);
    if (!reached || locked != 0) begin
      ok = 1'b0;
      why = {why, " a run of 12 did not forbid lock"};
    end
    report("r4_true_lock", ok, why);
  endtask

  // R4: the target half an LSB between codes must reach and keep LOCK from TRACK
  task automatic case_r4_half_lsb();
    // runs of the slow relock in the model bench at ss, repeated: chains of 2, 5 and 3 runs of one
    localparam int RUNS = 16;
    int runs [RUNS] = '{3, 3, 1, 1, 2, 2, 1, 1, 1, 1, 1, 2, 2, 1, 1, 1};
    real gains [2] = '{5.0, 10.0};
    real noises [2] = '{0.0, 4.2};
    bit ok = 1'b1;
    string why = "";
    bit reached;
    int lock_at, drops, played;
    logic value;

    bench_reset(0.0);
    start_cold(5'd16);
    play_to(TRACK, 800, reached);
    lock_at = -1;
    drops = 0;
    played = 0;
    value = 1'b1;
    for (int r = 0; played < 1400; r++) begin
      for (int j = 0; j < runs[r % RUNS]; j++) begin
        play(value);
        played++;
        if (lock_at < 0 && dut.state == LOCK) lock_at = played;
        if (lock_at >= 0 && played > lock_at && !lock) drops++;
      end
      value = !value;
    end
    $display("r4 half LSB, model's run pattern in TRACK: reached %0d, LOCK after %0d signs, %0d drops in %0d signs",
             reached, lock_at, drops, played - lock_at);
    if (!reached || lock_at < 0 || lock_at > 200 || drops != 0) begin
      ok = 1'b0;
      why = "model's pattern at half an LSB did not lock";
    end

    // closed loop with the target at 120.5, noiseless and with sample noise
    model.reseed();
    for (int g = 0; g < 2; g++) begin
      for (int n = 0; n < 2; n++) begin
        int track_at;
        bench_reset(300.0);
        model.lsb_ps = gains[g];
        model.sample_noise_ps = noises[n];
        model.target_band = 16.0;
        model.target_fine = 120.5;
        start_preset(5'd16, 8'd120);
        loop_to_lock(4000, track_at, lock_at);
        hold_lock(2000, drops);
        $display("r4 half LSB, closed loop at %.2f ps per LSB, noise %.1f ps: TRACK at %0d, LOCK at %0d, drops %0d in 2000 cycles",
                 gains[g], noises[n], track_at, lock_at, drops);
        if (lock_at < 0 || drops != 0) begin
          ok = 1'b0;
          why = {why, $sformatf(" closed loop at %.2f ps, %.1f ps noise", gains[g], noises[n])};
        end
      end
    end
    model.lsb_ps = 9.0;
    model.sample_noise_ps = 0.0;
    report("r4_half_lsb", ok, why);
  endtask

  // lock by the recorded pattern; returns the last sign played
  task automatic pattern_to_lock(output bit reached, output logic last);
    last = 1'b0;
    bench_reset(0.0);
    start_cold(5'd16);
    play_to(TRACK, 800, reached);
    if (reached) begin
      reached = 1'b0;
      for (int i = 0; i < 200; i++) begin
        last = LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - i % LOCK_PATTERN_LENGTH];
        play_settled(last);
        if (dut.state == LOCK) begin
          reached = 1'b1;

          // the pattern goes on past the lock checker's time before a case changes it
          for (int j = i + 1; j <= i + GLITCH_CYCLES; j++) begin
            last = LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - j % LOCK_PATTERN_LENGTH];
            play_settled(last);
            if (dut.state != LOCK) reached = 1'b0;
          end
          break;
        end
      end
    end
  endtask

  // R4: a run of 16 equal signs in LOCK drops lock and sets sticky loss
  task automatic case_r4_loss();
    bit ok = 1'b1;
    string why = "";
    bit reached;
    logic last;
    logic [15:0] status;
    int held;

    pattern_to_lock(reached, last);
    held = 0;
    for (int i = 0; i < 15; i++) begin
      play_settled(!last);
      if (dut.state == LOCK && lock) held++;
    end
    reg_read(ADDR_STATUS, status);
    if (!reached || held != 15 || status[4]) begin
      ok = 1'b0;
      why = $sformatf("15 equal signs: reached %0d held %0d sticky %0d", reached, held, status[4]);
    end
    play_settled(!last);
    reg_read(ADDR_STATUS, status);
    $display("r4 loss: lock held for 15 equal signs in %0d cases, after the 16th state %0d, lock %0d, STATUS 0x%04h",
             held, dut.state, lock, status);
    if (dut.state != ACQUIRE || lock || status[2:0] != ACQUIRE || !status[4] || status[3]) begin
      ok = 1'b0;
      why = {why, " 16th sign did not drop lock"};
    end

    // sticky loss survives the relock and clears only on a restart
    repeat (40) play(1'b0);
    reg_read(ADDR_STATUS, status);
    if (!status[4]) begin
      ok = 1'b0;
      why = {why, " sticky loss cleared by itself"};
    end
    reg_write(ADDR_CTRL, CTRL_COLD | 16'h0010);
    repeat (3) @(posedge clk_ref);
    reg_read(ADDR_STATUS, status);
    if (status[4]) begin
      ok = 1'b0;
      why = {why, " restart kept sticky loss"};
    end

    // R18: in TRACK before lock the run of 16 steps back one gear, with I kept and nothing sticky
    begin
      int start, tracked;
      logic [15:0] track_integrator;
      bit stepped;
      bench_reset(0.0);
      start_cold(5'd16);
      play_to(TRACK, 800, reached);
      last = pattern_sign;
      tracked = 0;
      for (int i = 0; i < 15; i++) begin
        play_settled(!last);
        if (dut.state == TRACK) tracked++;
      end
      track_integrator = dut.integrator;
      play_settled(!last);
      reg_read(ADDR_STATUS, status);
      stepped = dut.state == ACQUIRE && dut.kp_log == 4'd1 && dut.ki_log == 4'd5 && !dut.frozen
                && !status[4] && !lock
                && int'(dut.integrator) == int'(track_integrator) + (last ? -16 : 16);
      $display("r4 loss in TRACK: TRACK held for %0d of 15 equal signs, after the 16th state %0d, log2 Kp %0d, Ki 2^(%0d-8), frozen %0d, I %0d (%0d before), STATUS 0x%04h",
               tracked, dut.state, dut.kp_log, dut.ki_log, dut.frozen, dut.integrator, track_integrator, status);
      start = shifts;
      play_runs(20'h00022, 2, 40, TRACK, reached);
      $display("r4 loss in TRACK: back in TRACK %0d after %0d shift", reached, shifts - start);
      if (tracked != 15 || !stepped || !reached || shifts - start != 1) begin
        ok = 1'b0;
        why = {why, " loss in TRACK did not step back one gear"};
      end
    end
    report("r4_loss", ok, why);
  endtask

  // R5: after a loss I is frozen until the first sign change, and Kp halves at long runs' ends
  task automatic case_r5_relock_rule();
    bit ok = 1'b1;
    string why = "";
    bit reached;
    logic last, s;
    logic [15:0] held, before_run;
    int expected, moved, halvings, steps_wrong, kp_start, ki_wrong, home_band;
    logic [3:0] kp_before;

    // the band comes from a search on an ideal fmon, so any band will do
    pattern_to_lock(reached, last);
    s = !last;
    home_band = int'(band);
    before_run = dut.integrator;
    repeat (16) play_settled(s);
    kp_start = int'(dut.kp_log);
    $display("r5 relock: after the loss state %0d, log2 Kp %0d, Ki 2^(%0d-8), frozen %0d, I %0d (%0d before the run)",
             dut.state, dut.kp_log, dut.ki_log, dut.frozen, dut.integrator, before_run);
    if (!reached || dut.state != ACQUIRE || dut.kp_log != 4'd7 || dut.ki_log != 4'd4 || !dut.frozen
        || dut.u_dlf.ladder_held || dut.integrator != before_run) begin
      ok = 1'b0;
      why = "relock gains";
    end

    // frozen while the run goes on, and the code is floor(I) + Kp*s, or floor(I) on the adjacent band
    // where that would clamp
    held = dut.integrator;
    moved = 0;
    steps_wrong = 0;
    for (int i = 0; i < 20; i++) begin
      int expected_band;
      play_settled(s);
      if (dut.integrator != held) moved++;
      expected = int'(held[15:8]) + (s ? 128 : -128);
      expected_band = home_band;
      if (expected > 255 || expected < 0) begin
        expected_band = expected > 255 ? home_band + 1 : home_band - 1;
        expected = int'(held[15:8]);
      end
      if (int'(fine) != expected || int'(band) != expected_band) steps_wrong++;
    end
    $display("r5 relock: I moved in %0d of 20 cycles before the first change, %0d codes off floor(I) + Kp*s or its band step",
             moved, steps_wrong);
    if (moved != 0 || steps_wrong != 0) begin
      ok = 1'b0;
      why = {why, " integrator not frozen"};
    end

    // the first change ends a long run: Kp halves and I takes its first step, since after a loss by a
    // run I is held only to the first change
    play_settled(last);
    expected = int'(held) + (last ? 16 : -16);
    $display("r5 relock: at the first change I %0d (held %0d, expected %0d), log2 Kp %0d, frozen %0d",
             dut.integrator, held, expected, dut.kp_log, dut.frozen);
    if (int'(dut.integrator) != expected || dut.kp_log != 4'd6 || dut.frozen) begin
      ok = 1'b0;
      why = {why, " first change"};
    end

    // runs of one leave Kp alone, runs of two halve it down to TRACK
    halvings = 1;
    ki_wrong = 0;
    play_settled(s);
    play_settled(last);
    play_settled(s);
    play_settled(last);
    if (dut.kp_log != 4'd6) begin
      ok = 1'b0;
      why = {why, " runs of one halved Kp"};
    end
    for (int i = 0; i < 40 && dut.state == ACQUIRE; i++) begin
      kp_before = dut.kp_log;
      play_settled(i % 4 < 2 ? last : s);
      if (dut.kp_log != kp_before) halvings++;
      if (dut.ki_log != 4'd4) ki_wrong++;
    end
    $display("r5 relock: %0d halvings from log2 Kp %0d, state %0d, log2 Kp %0d, Ki 2^(%0d-8)", halvings,
             kp_start, dut.state, dut.kp_log, dut.ki_log);
    if (dut.state != TRACK || halvings != 7 || dut.kp_log != 4'd0 || dut.ki_log != 4'd4 || ki_wrong != 0) begin
      ok = 1'b0;
      why = {why, " halving to TRACK"};
    end
    report("r5_relock_rule", ok, why);
  endtask

  // R5 in the closed loop: a phase step anywhere in the period relocks with I held
  task automatic case_r5_relock_loop();
    localparam int STEPS = 8;
    bit ok = 1'b1;
    string why = "";
    int worst = 0;
    for (int k = 0; k < STEPS; k++) begin
      int track_at, lock_at, drops, relock_at;
      bit lost;
      real held, relocked;
      bench_reset(300.0);
      model.target_band = 16.0;
      model.target_fine = 120.354;
      start_preset(5'd16, 8'd120);
      loop_to_lock(4000, track_at, lock_at);
      hold_lock(1000, drops);
      held = real'(dut.integrator) / 256.0;
      model.error = model.error + (real'(k) + 0.5) / real'(STEPS);
      lost = 1'b0;
      relock_at = -1;
      for (int i = 0; i < 4000; i++) begin
        @(posedge clk_ref);
        if (dut.state == ACQUIRE) lost = 1'b1;
        if (lost && dut.state == LOCK) begin
          relock_at = i;
          break;
        end
      end
      relocked = real'(dut.integrator) / 256.0;
      $display("r5 relock loop: step %.3f of a period, loss %0d, LOCK again after %0d cycles, I %.3f before and %.3f after",
               (real'(k) + 0.5) / real'(STEPS), lost, relock_at, held, relocked);
      if (lock_at < 0 || drops != 0 || !lost || relock_at < 0 || relocked - held > 1.0 || held - relocked > 1.0)
        begin
        ok = 1'b0;
        why = $sformatf("step %0d", k);
      end
      if (relock_at > worst) worst = relock_at;
    end
    $display("r5 relock loop: worst %0d cycles from the step to LOCK", worst);
    report("r5_relock_loop", ok, why);
  endtask

  // both floor(I) + Kp and floor(I) - Kp inside the fine range
  function automatic bit two_sided(input logic [15:0] integrator, input logic [3:0] kp_log);
    int kp;
    kp = 1 << kp_log;
    return int'(integrator[15:8]) + kp <= 255 && int'(integrator[15:8]) >= kp;
  endfunction

  // R5 with I held as near either end as re-centring allows (16 and 239), where floor(I) + Kp*s
  // clamps: a phase jump of 7 to 9.9 ns either way relocks through the loss path within 100 cycles,
  // with the band and I restored. While the band is off it is one code towards the clamped end with
  // fine = floor(I), and after the first change I only moves while floor(I) +- Kp both fit. The loop
  // locks 4 LSB further in and the target then drifts out to its level, because an integrator that
  // enters TRACK within 16 LSB of an end re-centres.
  task automatic case_r5_relock_clamp();
    localparam int LEVELS = 4;
    localparam int PHASES = 4;
    localparam int RELOCK_LIMIT = 100;
    real targets [LEVELS] = '{239.354, 230.354, 16.646, 25.646};
    real jumps_ns [PHASES] = '{7.0, 8.0, 9.0, 9.9};
    bit  ok = 1'b1;
    string why = "";
    int worst = 0;
    for (int level = 0; level < LEVELS; level++) begin
      for (int direction = 0; direction < 2; direction++) begin
        string figures = "";
        for (int phase = 0; phase < PHASES; phase++) begin
          int track_at, lock_at, drops, loss_at, relock_at, more, band_low, band_high, rule_errors;
          bit entry_ok, lost, clamped_start, near_top, band_ok;
          real held, relocked, jump;
          logic [4:0] held_band;
          logic [15:0] status, last_integrator;
          logic [3:0] last_kp;
          logic [2:0] last_state;
          logic last_frozen;
          lock_at_level(targets[level], track_at, lock_at, drops, held, held_band);

          // the divided clock jumps early (advance) or late, just after a sample
          #1;
          jump = jumps_ns[phase] * 1000.0 / model.ref_period_ps;
          model.error = model.error + (direction == 0 ? jump : -jump);
          loss_at = -1;
          relock_at = -1;
          entry_ok = 1'b0;
          lost = 1'b0;
          band_low = int'(band);
          band_high = int'(band);
          rule_errors = 0;
          near_top = targets[level] > 128.0;
          clamped_start = near_top == (direction == 0);
          for (int i = 1; i <= 2000 && relock_at < 0; i++) begin
            last_integrator = dut.integrator;
            last_kp = dut.kp_log;
            last_state = dut.state;
            last_frozen = dut.frozen;
            @(posedge clk_ref);
            if (int'(band) < band_low) band_low = int'(band);
            if (int'(band) > band_high) band_high = int'(band);
            if (band != held_band
                && (dut.state != ACQUIRE || fine != dut.integrator[15:8]
                    || band != (near_top ? held_band + 5'd1 : held_band - 5'd1)))
              rule_errors++;
            if (lost && last_state == ACQUIRE && !last_frozen && !two_sided(last_integrator, last_kp)
                && dut.integrator != last_integrator)
              rule_errors++;
            if (!lost && dut.state == ACQUIRE) begin
              lost = 1'b1;
              loss_at = i;
              reg_read(ADDR_STATUS, status);
              entry_ok = dut.kp_log == 4'd7 && dut.ki_log == 4'd4 && dut.frozen && status[4];
            end
            if (lost && lock) relock_at = i;
            if (dut.state == FAIL) break;
          end
          hold_lock(500, more);
          relocked = real'(dut.integrator) / 256.0;

          // a pull-in that starts clamped is made on the adjacent band
          band_ok = near_top ? band_low == int'(held_band) && band_high <= int'(held_band) + 1
                             : band_high == int'(held_band) && band_low >= int'(held_band) - 1;
          if (clamped_start && band_high == band_low) band_ok = 1'b0;

          figures = {figures, $sformatf(" %.1f ns: %0d", jumps_ns[phase], relock_at)};
          $display("r5 relock clamp: target %.3f, %.1f ns %s, I %.3f held, loss at %0d, LOCK again at %0d, band %0d to %0d (held %0d, now %0d), %0d rule errors, I %.3f after, drops %0d",
                   targets[level], jumps_ns[phase], direction == 0 ? "early" : "late", held, loss_at,
                   relock_at, band_low, band_high, held_band, band, rule_errors, relocked, more);
          if (lock_at < 0 || drops != 0 || !entry_ok || relock_at < 0 || relock_at > RELOCK_LIMIT
              || more != 0 || band != held_band || !band_ok || rule_errors != 0
              || relocked - held > 1.0 || held - relocked > 1.0) begin
            ok = 1'b0;
            why = {why, $sformatf(" %.0f %s %.1f ns (%0d)", targets[level], direction == 0 ? "early" : "late",
                                  jumps_ns[phase], relock_at)};
          end
          if (relock_at < 0) worst = 2000;
          else if (relock_at > worst) worst = relock_at;
        end
        $display("r5 relock clamp: I near %.1f, %s, cycles from the jump to LOCK:%s", targets[level],
                 direction == 0 ? "early" : "late", figures);
      end
    end
    $display("r5 relock clamp: worst %0d cycles from the jump to LOCK (limit %0d)", worst, RELOCK_LIMIT);
    report("r5_relock_clamp", ok, why);
  endtask

  // relock times over held codes from 17 to 238 (re-centring keeps I off the last 16 codes at either
  // end), 4 sub-LSB positions and 16 steps across a period; +band_lsb, +lsb_ps and +band change the
  // loop, and +level runs one held code alone
  task automatic case_relock_sweep();
    localparam int LEVELS = 19;
    int levels [LEVELS] = '{17, 18, 20, 30, 60, 63, 64, 100, 120, 127, 128, 160, 191, 192, 200, 220, 230, 235, 238};
    real fractions [4] = '{0.1, 0.354, 0.6, 0.9};
    real band_lsb, lsb_ps;
    int  held_band;
    int  worst = 0;
    int  slow = 0;
    int  misses = 0;
    int  runs = 0;
    int  only_level;
    int  level_count = LEVELS;
    if (!$value$plusargs("band_lsb=%f", band_lsb)) band_lsb = model.band_lsb;
    if (!$value$plusargs("lsb_ps=%f", lsb_ps)) lsb_ps = model.lsb_ps;
    if (!$value$plusargs("band=%d", held_band)) held_band = 16;
    if ($value$plusargs("level=%d", only_level)) begin
      levels[0] = only_level;
      level_count = 1;
    end
    model.band_lsb = band_lsb;
    model.lsb_ps = lsb_ps;
    for (int level = 0; level < level_count; level++) begin
      int level_worst = 0;
      int level_slow = 0;
      int level_misses = 0;
      for (int position = 0; position < 4; position++) begin
        for (int step = 0; step < 16; step++) begin
          int track_at, lock_at, drops, relock_at, more;
          bit lost;
          real held, relocked;
          bench_reset(300.0);
          model.target_band = real'(held_band);
          model.target_fine = real'(levels[level]) + fractions[position];
          start_preset(5'(held_band), 8'(levels[level]));
          step_and_relock((real'(step) + 0.5) / 16.0, track_at, lock_at, drops, held, lost, relock_at, more, relocked);
          runs++;
          if (lock_at < 0 || drops != 0 || relock_at < 0 || more != 0 || int'(band) != held_band
              || relocked - held > 1.0 || held - relocked > 1.0)
            level_misses++;
          if (relock_at < 0 || relock_at > 100) level_slow++;
          if (relock_at < 0) level_worst = 3000;
          else if (relock_at > level_worst) level_worst = relock_at;
        end
      end
      $display("relock sweep: I near %0d, worst %0d cycles from the step to LOCK, %0d of 64 over 100, %0d without steady lock or with the band or I moved",
               levels[level], level_worst, level_slow, level_misses);
      if (level_worst > worst) worst = level_worst;
      slow += level_slow;
      misses += level_misses;
    end
    $display("relock sweep: band %0d, band step %.0f LSB, %.2f ps per LSB: %0d runs, worst %0d cycles, %0d over 100 cycles, %0d without steady lock or with the band or I not restored",
             held_band, band_lsb, lsb_ps, runs, worst, slow, misses);
  endtask

  // R16 on band 31 and 0, which have no band beyond them: I held at 240 or 15, inside the 16 LSB that
  // re-centring clears on the other bands, relocks after a phase step at 16 points across a period
  // within 100 cycles with the band and I kept
  task automatic case_r16_relock_outer_band();
    localparam int LEVELS = 2;
    localparam int STEPS = 16;
    localparam int RELOCK_LIMIT = 100;
    int  bands [LEVELS] = '{31, 0};
    real targets [LEVELS] = '{240.354, 15.646};
    bit  ok = 1'b1;
    string why = "";
    int  worst = 0;
    for (int level = 0; level < LEVELS; level++) begin
      string figures = "";
      int slow = 0;
      for (int step = 0; step < STEPS; step++) begin
        int track_at, lock_at, drops, more, relock_at;
        bit lost;
        real held, relocked;
        bench_reset(300.0);
        model.target_band = real'(bands[level]);
        model.target_fine = targets[level];
        start_preset(5'(bands[level]), 8'(int'($floor(targets[level]))));
        step_and_relock((real'(step) + 0.5) / real'(STEPS), track_at, lock_at, drops, held, lost, relock_at, more,
                        relocked);
        figures = {figures, $sformatf(" %0d", relock_at)};
        if (lock_at < 0 || drops != 0 || !lost || relock_at < 0 || relock_at > RELOCK_LIMIT || more != 0
            || int'(band) != bands[level] || relocked - held > 1.0 || held - relocked > 1.0) begin
          ok = 1'b0;
          slow++;
        end
        if (relock_at < 0) worst = 3000;
        else if (relock_at > worst) worst = relock_at;
      end
      $display("r16 relock outer band: band %0d, target %.3f, cycles from the step to LOCK at 16 steps:%s",
               bands[level], targets[level], figures);
      if (slow != 0) why = {why, $sformatf(" band %0d: %0d of %0d", bands[level], slow, STEPS)};
    end
    $display("r16 relock outer band: worst %0d cycles from the step to LOCK (limit %0d)", worst, RELOCK_LIMIT);
    report("r16_relock_outer_band", ok, why);
  endtask

  // preset codes through the register port, the reset settle count, ACQUIRE on the cold ladder at
  // Kp = 32 and Ki = 2 with I running, TRACK and LOCK
  task automatic case_preset_path();
    bit ok = 1'b1;
    string why = "";
    int settle, settle_bias, searched, bias_drops, acquire_at, track_at, lock_at;
    logic [15:0] codes, locked_codes, status, control;
    bit first_acquire;

    bench_reset(300.0);
    model.target_band = 12.0;
    model.target_fine = 100.4;
    reg_write(ADDR_CODES, {3'd0, 8'd100, 5'd12});
    reg_read(ADDR_CTRL, control);
    reg_write(ADDR_CTRL, (control & 16'hff00) | 16'h000b);
    pattern_mode = 1'b0;
    settle = 0;
    settle_bias = 0;
    searched = 0;
    bias_drops = 0;
    acquire_at = -1;
    track_at = -1;
    lock_at = -1;
    first_acquire = 1'b1;
    codes = '0;
    for (int i = 0; i < 1000 && lock_at < 0; i++) begin
      @(negedge clk_ref);
      #1;
      if (dut.state == BIAS_SETTLE) begin
        settle++;
        if (bias_en) settle_bias++;
        if (settle == 16) reg_read(ADDR_CODES, codes);
      end
      if (dut.state == BAND_SEARCH) searched++;
      if (settle > 0 && !bias_en) bias_drops++;
      if (dut.state == ACQUIRE && first_acquire) begin
        first_acquire = 1'b0;
        acquire_at = i;
        $display("preset path: ACQUIRE entered with log2 Kp %0d, Ki 2^(%0d-8), frozen %0d, band %0d, I %0d",
                 dut.kp_log, dut.ki_log, dut.frozen, band, dut.integrator);
        if (dut.kp_log != 4'd5 || dut.ki_log != 4'd9 || dut.frozen || band != 5'd12
            || dut.integrator != {8'd100, 8'd0}) begin
          ok = 1'b0;
          why = "ACQUIRE entry";
        end
      end
      if (track_at < 0 && dut.state == TRACK) track_at = i;
      if (dut.state == LOCK) lock_at = i;
    end
    reg_read(ADDR_STATUS, status);
    reg_read(ADDR_CODES, locked_codes);
    $display("preset path: CTRL read 0x%04h after reset, CODES read 0x%04h in BIAS_SETTLE, %0d cycles of BIAS_SETTLE (%0d with bias_en), ACQUIRE at cycle %0d, TRACK at %0d, LOCK at %0d, STATUS 0x%04h, CODES 0x%04h in LOCK, nsel %b",
             control, codes, settle, settle_bias, acquire_at, track_at, lock_at, status, locked_codes, nsel);
    if (control[13:8] != 6'd10 || codes != {3'd0, 8'd100, 5'd12} || settle != 80 || settle_bias != 80
        || searched != 0 || bias_drops != 0 || track_at < 0 || lock_at < 0 || status[2:0] != LOCK
        || !status[3] || status[9:8] != 2'b00 || locked_codes != {3'd0, 8'd100, 5'd12} || nsel != 2'b10
        || freq_fault || ref_lost) begin
      ok = 1'b0;
      why = {why, " sequence"};
    end
    report("preset_path", ok, why);
  endtask

  // an integrator held at a rail for 256 cycles restarts through the band search once, and the
  // second time ends in FAIL with cal_fail
  task automatic case_fail_rail();
    bit ok = 1'b1;
    string why = "";
    logic [15:0] status;
    for (int run = 0; run < 2; run++) begin
      int rail, restart_rail, fail_rail, held, searches;
      logic [7:0] fine_at_fail;
      bit run_ok;
      bench_reset(0.0);
      pattern_sign = run == 0;
      start_cold(5'd16);
      rail = 0;
      restart_rail = -1;
      fail_rail = -1;
      searches = 0;
      for (int i = 0; i < 2400; i++) begin
        logic [2:0] state_before;
        state_before = dut.state;
        @(negedge clk_ref);
        #1;
        // the cycle that leaves for the band search still holds I at the rail
        if (dut.state >= BAND_SEARCH && at_rail()) rail++;
        else rail = 0;
        if (dut.state == BAND_SEARCH && state_before != BAND_SEARCH) begin
          searches++;
          if (searches == 2) restart_rail = rail;
        end
        if (dut.state == FAIL) begin
          fail_rail = rail;
          break;
        end
      end
      fine_at_fail = fine;
      reg_read(ADDR_STATUS, status);
      held = 0;
      for (int i = 0; i < 50; i++) begin
        play(i % 3 == 0);
        if (dut.state == FAIL && cal_fail && fine == fine_at_fail && !lock) held++;
      end
      $display("rail fail, sign %0d: band search restart after %0d cycles at the rail, FAIL after %0d more, cal_fail %0d, STATUS 0x%04h, fine %0d, held for %0d of 50 cycles",
               run == 0, restart_rail, fail_rail, cal_fail, status, fine_at_fail, held);
      run_ok = searches == 2 && restart_rail == 256 && fail_rail == 256 && cal_fail && status[2:0] == FAIL
               && status[6] && status[9] && held == 50;

      // a restart leaves FAIL and clears cal_fail
      reg_write(ADDR_CTRL, CTRL_COLD | 16'h0010);
      repeat (3) @(posedge clk_ref);
      if (dut.state != BIAS_SETTLE || cal_fail) run_ok = 1'b0;
      if (run_ok) cal_fail_cases++;
      else begin
        ok = 1'b0;
        why = {why, $sformatf(" sign %0d", run == 0)};
      end
    end
    report("fail_rail", ok, why);
  endtask

  // A target beyond the fine range in the closed loop must never lock off frequency. On an end band
  // (0 or 31) nothing can reach it and the loop must end in FAIL. On band 16 the re-centring step to
  // the next band can bring it into range, so a lock on frequency there is the other good outcome.
  task automatic case_fail_out_of_range();
    localparam int RUNS = 10;
    localparam real ON_FREQUENCY_LSB = 3.0;
    real targets [RUNS] = '{300.0, -50.0, 340.0, -90.0, 300.0, -50.0, 300.0, 300.0, -50.0, -50.0};
    bit  presets [RUNS] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1};
    int  bands   [RUNS] = '{16, 16, 16, 16, 16, 16, 31, 31, 0, 0};
    bit  ok = 1'b1;
    string why = "";
    string outcome;
    for (int run = 0; run < RUNS; run++) begin
      int fail_at, returns, locked, false_locked, last_state, steady;
      bit must_fail;
      bench_reset(0.0);
      must_fail = bands[run] == 0 || bands[run] == 31;
      model.target_band = real'(bands[run]);
      model.target_fine = targets[run];
      if (presets[run]) start_preset(5'(bands[run]), 8'd128);
      else start_cold(5'(bands[run]));
      pattern_mode = 1'b0;
      fail_at = -1;
      returns = 0;
      locked = 0;
      false_locked = 0;
      last_state = 0;
      steady = 0;
      for (int i = 0; i < 20000 && fail_at < 0 && steady < 2000; i++) begin
        @(posedge clk_ref);
        if (last_state >= TRACK && dut.state == ACQUIRE) returns++;
        if (lock) begin
          locked++;
          steady++;
          if (offset_lsb() > ON_FREQUENCY_LSB || offset_lsb() < -ON_FREQUENCY_LSB) false_locked++;
        end else
          steady = 0;
        last_state = int'(dut.state);
        if (dut.state == FAIL) fail_at = i;
      end
      if (fail_at >= 0) outcome = $sformatf("in FAIL at cycle %0d", fail_at);
      else if (steady >= 2000) outcome = $sformatf("locked on band %0d", band);
      else outcome = "neither in FAIL nor locked";
      $display("out of range, target %.0f on band %0d from %s: %s, %0d returns to ACQUIRE, %0d cycles locked, %0d of them off frequency, state %0d, I %.2f",
               targets[run], bands[run], presets[run] ? "preset codes" : "a cold start", outcome, returns,
               locked, false_locked, dut.state, real'(dut.integrator) / 256.0);
      if (false_locked != 0 || (fail_at >= 0 && !cal_fail) || (fail_at < 0 && (must_fail || steady < 2000))) begin
        ok = 1'b0;
        why = {why, $sformatf(" target %.0f on band %0d", targets[run], bands[run])};
      end else if (fail_at >= 0)
        cal_fail_cases++;
    end
    report("fail_out_of_range", ok, why);
  endtask

  // wait for the falling edge that enters ACQUIRE, then a nanosecond
  task automatic wait_acquire(input int max_cycles, output bit found);
    found = 1'b0;
    for (int i = 0; i < max_cycles && !found; i++) begin
      @(negedge clk_ref);
      #1;
      found = dut.state == ACQUIRE;
    end
  endtask

  // R11: preset codes up to 24 LSB off at the smallest and largest fine gain, each from a 300 ps
  // phase error set at the first cycle of ACQUIRE, lock within 200 cycles on the cold ladder
  task automatic case_r11_preset_lock();
    localparam int GAINS = 2;
    localparam int OFFSETS = 7;
    localparam int LOCK_LIMIT = 200;
    real gains [GAINS] = '{5.0, 7.75};
    real offsets [OFFSETS] = '{2.3, 4.6, 8.4, 12.1, 16.8, 20.5, 24.0};
    real phases [2] = '{300.0, -300.0};
    bit  ok = 1'b1;
    string why = "";
    int  worst = 0;
    string worst_run = "";
    for (int g = 0; g < GAINS; g++) begin
      for (int direction = 0; direction < 2; direction++) begin
        string figures = "";
        for (int k = 0; k < OFFSETS; k++) begin
          for (int p = 0; p < 2; p++) begin
            int lock_at, drops, detours;
            bit found;
            real offset, mean, error;
            offset = direction == 0 ? offsets[k] : -offsets[k];
            bench_reset(0.0);
            model.lsb_ps = gains[g];
            model.target_band = 16.0;
            model.target_fine = 128.0 + offset;
            start_preset(5'd16, 8'd128);
            pattern_mode = 1'b0;
            wait_acquire(200, found);
            model.error = phases[p] / model.ref_period_ps;
            lock_at = -1;
            detours = 0;
            for (int i = 1; i <= 2000 && found && lock_at < 0; i++) begin
              @(posedge clk_ref);
              if (dut.state == BAND_SEARCH || dut.recentre || dut.u_seq.start_relock) detours++;
              if (dut.state == LOCK) lock_at = i;
              if (dut.state == FAIL) break;
            end
            hold_lock_mean(300, drops, mean);
            error = mean - target_here();
            if (error < 0.0) error = -error;
            figures = {figures, $sformatf(" %0d", lock_at)};
            if (lock_at < 0 || lock_at > worst) begin
              worst = lock_at < 0 ? 2000 : lock_at;
              worst_run = $sformatf("%.2f ps per LSB, %.1f LSB, %.0f ps", gains[g], offset, phases[p]);
            end
            if (!found || lock_at < 0 || lock_at > LOCK_LIMIT || drops != 0 || detours != 0 || error > 0.5) begin
              ok = 1'b0;
              why = {why, $sformatf(" %.2f ps %.1f LSB %.0f ps (%0d)", gains[g], offset, phases[p], lock_at)};
            end
          end
        end
        $display("r11 preset lock: %.2f ps per LSB, preset %s the target by 2.3 to 24 LSB, cycles to LOCK from +300 and -300 ps:%s",
                 gains[g], direction == 0 ? "below" : "above", figures);
      end
    end
    model.lsb_ps = 9.0;
    $display("r11 preset lock: worst %0d cycles from ACQUIRE to LOCK (%s, limit %0d)", worst, worst_run,
             LOCK_LIMIT);
    $display("preset_lock_worst_cycles = %0d", worst);
    report("r11_preset_lock", ok, why);
  endtask

  // R11: two ACQUIRE states that would hang. The old preset rule (Kp = 8, I frozen to the first
  // change) is still reachable as a relock with Kp = 8 set in GAIN_ACQ. With the held code 8.4 LSB
  // off at 6.8 ps per LSB and the phase 300 ps early when the relock starts, the sign stays 1 until
  // the phase has slipped half a period (about 3570 cycles), so it must restart through the band
  // search after 2560 cycles and lock from the cold start. Signs that alternate every cycle never
  // shift a gear, so they must restart once and then end in FAIL.
  task automatic case_r11_acquire_timeout();
    bit ok = 1'b1;
    string why = "";
    int track_at, lock_at, drops, loss_at, restart_at, relock_at, frozen_cycles, fails;
    logic [15:0] status;
    real mean;

    // old rule through the relock
    bench_reset(300.0);
    model.lsb_ps = 6.8;
    model.target_band = 16.0;
    model.target_fine = 120.6;
    reg_write(ADDR_GAIN_ACQ, 16'h53b7);
    start_preset(5'd16, 8'd120);
    loop_to_lock(2000, track_at, lock_at);
    hold_lock(200, drops);
    model.target_fine = real'(dut.integrator[15:8]) + 8.4;
    loss_at = -1;
    restart_at = -1;
    relock_at = -1;
    frozen_cycles = 0;
    for (int i = 1; i <= 4000 && relock_at < 0; i++) begin
      @(posedge clk_ref);
      if (loss_at < 0 && dut.state == ACQUIRE) begin
        loss_at = i;
        #1 model.error = 300.0 / model.ref_period_ps;
      end
      if (loss_at >= 0 && restart_at < 0 && dut.state == ACQUIRE && dut.frozen) frozen_cycles++;
      if (restart_at < 0 && dut.state == BAND_SEARCH) restart_at = i;
      if (restart_at >= 0 && lock) relock_at = i;
      if (dut.state == FAIL) break;
    end
    hold_lock_mean(300, drops, mean);
    reg_read(ADDR_STATUS, status);
    $display("r11 timeout, relock at Kp 8 with I frozen, 8.4 LSB at 6.8 ps per LSB: first LOCK at %0d, loss %0d cycles after the step, frozen for %0d cycles, band search at %0d (%0d after the loss), LOCK again at %0d, mean I %.3f for a target of %.3f, STATUS 0x%04h",
             lock_at, loss_at, frozen_cycles, restart_at, restart_at - loss_at, relock_at, mean,
             target_here(), status);
    if (lock_at < 0 || loss_at < 0 || restart_at - loss_at != 2560 || frozen_cycles != 2560
        || relock_at < 0 || drops != 0 || mean - target_here() > 0.5 || target_here() - mean > 0.5
        || !status[9] || cal_fail) begin
      ok = 1'b0;
      why = "frozen relock";
    end
    model.lsb_ps = 9.0;

    // the detector's false point from a preset start
    bench_reset(0.0);
    start_preset(5'd16, 8'd120);
    restart_at = -1;
    relock_at = -1;
    fails = -1;
    for (int i = 0; i < 7000 && fails < 0; i++) begin
      play(i % 2 == 0);
      if (restart_at < 0 && dut.state == BAND_SEARCH) restart_at = i;
      if (restart_at >= 0 && relock_at < 0 && dut.state == ACQUIRE) relock_at = i;
      if (dut.state == FAIL) fails = i;
    end
    reg_read(ADDR_STATUS, status);
    $display("r11 timeout, alternating signs from a preset start: band search at %0d signs, ACQUIRE again at %0d, FAIL at %0d (%0d after ACQUIRE), cal_fail %0d, STATUS 0x%04h",
             restart_at, relock_at, fails, fails - relock_at, cal_fail, status);
    if (restart_at < 0 || relock_at < 0 || fails - relock_at != 2560 || !cal_fail || status[2:0] != FAIL
        || !status[9]) begin
      ok = 1'b0;
      why = {why, " alternating signs"};
    end else
      cal_fail_cases++;
    report("r11_acquire_timeout", ok, why);
  endtask

  // R12: BIAS_SETTLE from CTRL[13:8] in units of 8 cycles, 80 from reset; counts under 4 are refused
  task automatic settle_cycles(input logic [15:0] control, output int cycles, output int with_bias,
                               output logic [15:0] status, output logic [15:0] read_back);
    reg_write(ADDR_CTRL, control | 16'h0010);
    reg_read(ADDR_STATUS, status);
    reg_read(ADDR_CTRL, read_back);
    cycles = 0;
    with_bias = 0;
    for (int i = 0; i < 600; i++) begin
      @(negedge clk_ref);
      #1;
      if (dut.state == BIAS_SETTLE) begin
        cycles++;
        if (bias_en) with_bias++;
      end else if (cycles > 0)
        break;
    end
  endtask

  task automatic case_r12_settle_count();
    localparam int WRITES = 6;
    logic [5:0] units [WRITES] = '{6'd10, 6'd0, 6'd3, 6'd63, 6'd4, 6'd1};
    int expected [WRITES] = '{80, 80, 80, 504, 32, 32};
    bit refused [WRITES] = '{1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1};
    bit ok = 1'b1;
    string why = "";
    logic [15:0] status, read_back;
    int cycles, with_bias;

    bench_reset(0.0);
    reg_read(ADDR_CTRL, read_back);
    $display("r12 settle: CTRL reads 0x%04h after reset", read_back);
    if (read_back[13:8] != 6'd10) begin
      ok = 1'b0;
      why = "reset value";
    end
    for (int k = 0; k < WRITES; k++) begin
      settle_cycles({2'b00, units[k], 8'h09}, cycles, with_bias, status, read_back);
      $display("r12 settle: CTRL written with %0d, reads %0d, STATUS bit 8 %0d, %0d cycles of BIAS_SETTLE (%0d with bias_en)",
               units[k], read_back[13:8], status[8], cycles, with_bias);
      if (cycles != expected[k] || with_bias != cycles || status[8] != refused[k]
          || read_back[13:8] != 6'(expected[k] / 8)) begin
        ok = 1'b0;
        why = {why, $sformatf(" write %0d", units[k])};
      end
    end
    report("r12_settle_count", ok, why);
  endtask

  // R15: the recorded lock pattern in TRACK with fmon on and off frequency, at each N, and stopped
  task automatic count_case(input logic [1:0] select, input real fmon_offset, input bit stopped,
                            output int lock_at, output int windows, output logic [15:0] count);
    bit reached;
    logic level;
    bench_reset(0.0);
    model.fmon_offset = fmon_offset;
    model.fmon_stopped = stopped;
    reg_write(ADDR_CODES, {3'd0, 8'd128, 5'd16});
    reg_write(ADDR_CTRL, CTRL_SETTLE | {12'd0, select, 2'b11});
    play_to(TRACK, 800, reached);
    lock_at = reached ? -1 : -2;
    windows = 0;
    level = 1'b0;
    for (int i = 0; i < 600 && reached && lock_at < 0; i++) begin
      play_settled(LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - i % LOCK_PATTERN_LENGTH]);
      if (dut.window_level && !level) windows++;
      level = dut.window_level;
      if (dut.state == LOCK) lock_at = i + 1;
      if (dut.state != TRACK && dut.state != LOCK) break;
    end
    count = {8'd0, dut.lock_count};
  endtask

  task automatic case_r15_lock_count();
    localparam int RUNS = 9;
    logic [1:0] selects [RUNS] = '{2'b10, 2'b10, 2'b10, 2'b10, 2'b10, 2'b00, 2'b01, 2'b00, 2'b10};
    real offsets [RUNS] = '{0.0, 0.008, -0.008, 0.035, -0.035, 0.0, 0.0, 0.3333333, 0.0};
    bit  stopped [RUNS] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
    bit  locks [RUNS] = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0};
    int  expected [RUNS] = '{64, 64, 64, 66, 62, 48, 56, 64, 0};
    bit  ok = 1'b1;
    string why = "";
    for (int run = 0; run < RUNS; run++) begin
      int lock_at, windows, miss;
      logic [15:0] count;
      string fmon;
      count_case(selects[run], offsets[run], stopped[run], lock_at, windows, count);
      miss = int'(count[7:0]) - expected[run];
      if (stopped[run]) fmon = "stopped";
      else fmon = $sformatf("%.1f %% off", offsets[run] * 100.0);
      $display("r15 lock count: nsel %b, fmon %s, LOCK after %0d signs in TRACK, %0d windows, last count %0d",
               selects[run], fmon, lock_at, windows, count[7:0]);
      if (locks[run] ? lock_at < 33 || lock_at > 33 + COUNT_RETURN_LIMIT
                     : lock_at != -1 || windows < 10 || dut.state != TRACK)
        ok = 1'b0;
      if (miss > 1 || miss < -1) ok = 1'b0;
      if (!ok && why == "") why = $sformatf("run %0d", run);
    end
    report("r15_lock_count", ok, why);
  endtask

  // R15: preset codes one band off must never assert lock off frequency; the loop either locks on
  // frequency after its restart and re-centring or ends in FAIL
  task automatic case_r15_band_off();
    localparam int RUNS = 4;
    localparam real ON_FREQUENCY_LSB = 3.0;
    real gains [RUNS] = '{9.0, 9.0, 6.8, 6.8};
    real steps [RUNS] = '{122.0, 122.0, 150.0, 150.0};
    int  target_bands [RUNS] = '{17, 15, 17, 15};
    bit  ok = 1'b1;
    string why = "";
    string outcome;
    for (int run = 0; run < RUNS; run++) begin
      int locked, false_locked, steady, fail_at, first_lock;
      bit found;
      bench_reset(0.0);
      model.lsb_ps = gains[run];
      model.band_lsb = steps[run];
      model.target_band = real'(target_bands[run]);
      model.target_fine = 128.4;
      start_preset(5'd16, 8'd128);
      pattern_mode = 1'b0;
      wait_acquire(200, found);
      model.error = 300.0 / model.ref_period_ps;
      locked = 0;
      false_locked = 0;
      steady = 0;
      fail_at = -1;
      first_lock = -1;
      for (int i = 1; i <= 12000 && fail_at < 0 && steady < 1000; i++) begin
        @(posedge clk_ref);
        if (lock) begin
          if (first_lock < 0) first_lock = i;
          locked++;
          steady++;
          if (offset_lsb() > ON_FREQUENCY_LSB || offset_lsb() < -ON_FREQUENCY_LSB) false_locked++;
        end else
          steady = 0;
        if (dut.state == FAIL) fail_at = i;
      end
      if (fail_at >= 0) outcome = $sformatf("FAIL at %0d", fail_at);
      else if (steady >= 1000) outcome = "locked";
      else outcome = "neither locked nor in FAIL";
      $display("r15 band off: %.1f ps per LSB, band step %.0f LSB, target on band %0d, preset band 16: %s, first LOCK at %0d, %0d cycles locked, %0d off frequency, band %0d, I %.2f",
               gains[run], steps[run], target_bands[run], outcome, first_lock, locked, false_locked, band,
               real'(dut.integrator) / 256.0);
      if (false_locked != 0 || (fail_at < 0 && steady < 1000) || (fail_at >= 0 && !cal_fail)) begin
        ok = 1'b0;
        why = {why, $sformatf(" run %0d", run)};
      end
    end
    model.lsb_ps = 9.0;
    model.band_lsb = 122.0;
    report("r15_band_off", ok, why);
  endtask

  // R16: a preset start within 16 LSB of an end re-centres once on the next band towards that end
  // and locks there, except on band 0 or 31, which have no such band
  task automatic case_r16_recentre();
    localparam int RUNS = 6;
    int  start_bands [RUNS] = '{16, 16, 16, 16, 31, 0};
    int  codes [RUNS] = '{250, 6, 241, 14, 250, 6};
    int  end_bands [RUNS] = '{17, 15, 17, 15, 31, 0};
    bit  ok = 1'b1;
    string why = "";
    for (int run = 0; run < RUNS; run++) begin
      int lock_at, recentred, drops;
      bit found;
      real mean, error;
      bench_reset(0.0);
      model.target_band = real'(start_bands[run]);
      model.target_fine = real'(codes[run]) + 0.4;
      start_preset(5'(start_bands[run]), 8'(codes[run]));
      pattern_mode = 1'b0;
      wait_acquire(200, found);
      model.error = 300.0 / model.ref_period_ps;
      lock_at = -1;
      recentred = 0;
      for (int i = 1; i <= 2000 && lock_at < 0; i++) begin
        @(negedge clk_ref);
        if (dut.recentre) recentred++;
        #1;
        if (dut.state == LOCK) lock_at = i;
        if (dut.state == FAIL) break;
      end
      hold_lock_mean(500, drops, mean);
      error = mean - target_here();
      if (error < 0.0) error = -error;
      $display("r16 re-centre: preset band %0d fine %0d, target %.1f: %0d re-centring, LOCK at %0d on band %0d with mean I %.3f (%.2f LSB off), drops %0d",
               start_bands[run], codes[run], model.target_fine, recentred, lock_at, band, mean, error, drops);
      if (!found || lock_at < 0 || int'(band) != end_bands[run]
          || recentred != (end_bands[run] != start_bands[run] ? 1 : 0) || error > 0.5 || drops != 0) begin
        ok = 1'b0;
        why = {why, $sformatf(" run %0d", run)};
      end
    end
    report("r16_recentre", ok, why);
  endtask

  // R18: TRACK entered 2 LSB off a target that drifts 1 LSB a microsecond locks by stepping back one
  // gear at most, never through a relock at Kp = 128
  task automatic case_r18_track_drift();
    bit ok = 1'b1;
    string why = "";
    for (int direction = 0; direction < 2; direction++) begin
      int lock_at, drops, step_backs, highest_kp, relocks;
      bit reached;
      real entry;
      bench_reset(0.0);
      start_cold(5'd16);
      play_to(TRACK, 800, reached);
      entry = real'(dut.integrator) / 256.0;
      model.target_band = real'(band);
      model.target_fine = entry + (direction == 0 ? 2.0 : -2.0);
      model.target_drift = direction == 0 ? 0.02 : -0.02;
      model.error = 0.0;
      pattern_mode = 1'b0;
      lock_at = -1;
      step_backs = 0;
      relocks = 0;
      highest_kp = 0;
      for (int i = 1; i <= 1000 && lock_at < 0; i++) begin
        @(negedge clk_ref);
        if (dut.u_seq.step_back) step_backs++;
        if (dut.u_seq.start_relock || dut.recentre || dut.state == BAND_SEARCH) relocks++;
        #1;
        if (int'(dut.kp_log) > highest_kp) highest_kp = int'(dut.kp_log);
        if (dut.state == LOCK) lock_at = i;
      end
      hold_lock(500, drops);
      $display("r18 track drift: TRACK entered with I %.3f, target %.0f LSB off drifting %.2f LSB a cycle, LOCK at %0d, steps back a gear %0d, highest log2 Kp %0d, relocks or restarts %0d, drops %0d in the next 500 cycles",
               entry, direction == 0 ? 2.0 : -2.0, model.target_drift, lock_at, step_backs, highest_kp, relocks,
               drops);
      if (!reached || lock_at < 0 || highest_kp > 1 || relocks != 0 || drops != 0) begin
        ok = 1'b0;
        why = {why, direction == 0 ? " rising" : " falling"};
      end
    end
    report("r18_track_drift", ok, why);
  endtask

  // N is taken only in RESET, and restart and enable return there
  task automatic case_restart_nsel();
    bit ok = 1'b1;
    string why = "";
    int reset_cycles, settle;
    logic [1:0] after_reset, after_enable, after_write;
    bench_reset(0.0);
    after_reset = nsel;
    reg_write(ADDR_CTRL, CTRL_SETTLE | 16'h0001);
    repeat (3) @(posedge clk_ref);
    after_enable = nsel;
    reg_write(ADDR_CTRL, CTRL_SETTLE | 16'h0005);
    repeat (20) @(posedge clk_ref);
    after_write = nsel;
    reg_write(ADDR_CTRL, CTRL_SETTLE | 16'h0015);
    reset_cycles = 0;
    settle = 0;
    for (int i = 0; i < 40; i++) begin
      @(negedge clk_ref);
      #1;
      if (dut.state == RESET) begin
        reset_cycles++;
        if (bias_en) ok = 1'b0;
      end
      if (dut.state == BIAS_SETTLE) settle++;
    end
    $display("restart: nsel %b after reset, %b after enable with 00, %b after writing 01, %b after restart, %0d cycle in RESET, %0d in BIAS_SETTLE",
             after_reset, after_enable, after_write, nsel, reset_cycles, settle);
    if (after_reset != 2'b10 || after_enable != 2'b00 || after_write != 2'b00 || nsel != 2'b01
        || reset_cycles != 1 || settle != 32) begin
      ok = 1'b0;
      why = "nsel or restart";
    end
    reg_write(ADDR_CTRL, CTRL_SETTLE | 16'h0004);
    repeat (3) @(posedge clk_ref);
    if (dut.state != RESET || bias_en) begin
      ok = 1'b0;
      why = {why, " disable"};
    end
    report("restart_nsel", ok, why);
  endtask

  // cold start through the band search at every N, target on band 9
  task automatic case_band_search();
    bit ok = 1'b1;
    string why = "";
    for (int select = 0; select < 3; select++) begin
      int track_at, lock_at, searched;
      bench_reset(0.0);
      model.target_band = 9.0;
      model.target_fine = 131.4;
      reg_write(ADDR_CODES, {3'd0, 8'd128, 5'd16});
      reg_write(ADDR_CTRL, CTRL_SETTLE | {12'd0, 2'(select), 2'b01});
      pattern_mode = 1'b0;
      searched = 0;
      for (int i = 0; i < 4000 && dut.state != ACQUIRE; i++) begin
        @(negedge clk_ref);
        #1;
        if (dut.state == BAND_SEARCH) searched++;
      end
      loop_to_lock(3000, track_at, lock_at);
      $display("band search, nsel %02b: %0d cycles, band %0d, LOCK %0d cycles after ACQUIRE, I %.2f",
               2'(select), searched, band, lock_at, real'(dut.integrator) / 256.0);
      if (searched > 450 || lock_at < 0 || band != 5'd9) begin
        ok = 1'b0;
        why = {why, $sformatf(" nsel %02b", 2'(select))};
      end
    end
    report("band_search", ok, why);
  endtask

  task automatic lock_on_band_16(output bit locked);
    int track_at, lock_at, drops;
    bench_reset(0.0);
    model.target_band = 16.0;
    model.target_fine = 128.3;
    start_cold(5'd16);
    loop_to_lock(3000, track_at, lock_at);
    hold_lock(GLITCH_CYCLES, drops);
    locked = lock_at >= 0 && drops == 0;
  endtask

  // S1, R14: fine code stuck 1.2 % off is flagged within two windows, 0.8 % never in eight
  task automatic case_s1_stuck_fine();
    real offsets [4] = '{26.7, -26.7, 17.8, -17.8};
    bit ok = 1'b1;
    string why = "";
    for (int run = 0; run < 4; run++) begin
      bit locked;
      int flagged_at, limit;
      lock_on_band_16(locked);
      model.stuck_fine = real'(fine);
      model.fine_stuck = 1'b1;
      model.target_fine = model.stuck_fine - offsets[run];
      limit = run < 2 ? 2 * 1040 : 8 * 1040;
      flagged_at = -1;
      for (int i = 1; i <= limit && flagged_at < 0; i++) begin
        @(negedge clk_ref);
        if (freq_fault) flagged_at = i;
      end
      $display("stuck fine %.1f LSB (%.2f %%): locked %0d, freq_fault at %0d of %0d cycles, state %0d, MON_COUNT %0d",
               offsets[run], offsets[run] * 0.045, locked, flagged_at, limit, dut.state, dut.mon_count);
      if (!locked || (run < 2) != (flagged_at >= 0)) begin
        ok = 1'b0;
        why = {why, $sformatf(" %.1f", offsets[run])};
      end
    end
    report("s1_stuck_fine", ok, why);
  endtask

  // S2: reference stopped for good and for 2 us
  task automatic case_s2_ref_stop();
    bit ok = 1'b1;
    string why = "";
    bit locked;
    real stop_at, low_at;
    int relock_at;
    lock_on_band_16(locked);
    @(negedge clk_ref);
    ref_stopped = 1'b1;
    stop_at = $realtime;
    low_at = -1.0;
    for (int i = 0; i < 100; i++) begin
      #10;
      if (low_at < 0.0 && !lock) low_at = $realtime - stop_at;
    end
    $display("reference stopped for good: locked %0d, lock low %.0f ns after the stop, ref_lost %0d", locked,
             low_at, ref_lost);
    if (!locked || low_at < 0.0 || low_at > 400.0 || !ref_lost) begin
      ok = 1'b0;
      why = "stopped for good";
    end

    lock_on_band_16(locked);
    @(negedge clk_ref);
    ref_stopped = 1'b1;
    for (int i = 0; i < 200; i++) begin
      #10;
      if (i > 40 && lock) begin
        ok = 1'b0;
        why = {why, " lock during the dropout"};
        break;
      end
    end
    ref_stopped = 1'b0;
    relock_at = -1;
    for (int i = 1; i <= 2000 && relock_at < 0; i++) begin
      @(posedge clk_ref);
      if (i > 4 && lock) relock_at = i;
    end
    $display("reference stopped for 2 us: relock %0d cycles after it returned, ref_lost %0d, freq_fault %0d",
             relock_at, ref_lost, freq_fault);
    if (relock_at < 0 || relock_at > 100 || ref_lost || freq_fault) begin
      ok = 1'b0;
      why = {why, " 2 us dropout"};
    end
    report("s2_ref_stop", ok, why);
  endtask

  // S3, R16: a 2 us dropout with I held at 239 or 16, as near an end as re-centring allows. Lock
  // falls within the watchdog's time, and after the return, at 16 phases across a period, the loop
  // relocks from its held codes within 100 cycles, with no band search or re-centring.
  task automatic case_s3_relock_held_ends();
    localparam int LEVELS = 4;
    localparam int PHASES = 16;
    localparam int RELOCK_LIMIT = 100;
    localparam real LOW_LIMIT_NS = 400.0;
    real targets [LEVELS] = '{239.354, 239.15, 16.646, 16.85};
    bit  ok = 1'b1;
    string why = "";
    int  worst = 0;
    real low_worst = 0.0;
    for (int level = 0; level < LEVELS; level++) begin
      string figures = "";
      int level_worst = 0;
      for (int phase = 0; phase < PHASES; phase++) begin
        int track_at, lock_at, drops, more, relock_at, band_low, band_high, moved;
        bit lock_in_dropout, lost_seen, flagged;
        real held, relocked, stop_at, low_at;
        logic [4:0] held_band;

        lock_at_level(targets[level], track_at, lock_at, drops, held, held_band);

        // 2 us dropout
        @(negedge clk_ref);
        ref_stopped = 1'b1;
        stop_at = $realtime;
        low_at = -1.0;
        lock_in_dropout = 1'b0;
        lost_seen = 1'b0;
        for (int i = 0; i < 200; i++) begin
          #10;
          if (low_at < 0.0 && !lock) low_at = $realtime - stop_at;
          if (low_at >= 0.0 && lock) lock_in_dropout = 1'b1;
          if (ref_lost) lost_seen = 1'b1;
        end

        // The model's phase stands still while the reference is stopped, so the return phase is
        // set here.
        model.error = model.error + (real'(phase) + 0.5) / real'(PHASES);
        ref_stopped = 1'b0;
        relock_at = -1;
        band_low = int'(band);
        band_high = int'(band);
        moved = 0;
        flagged = 1'b0;
        for (int i = 1; i <= 2000 && relock_at < 0; i++) begin
          @(posedge clk_ref);
          if (int'(band) < band_low) band_low = int'(band);
          if (int'(band) > band_high) band_high = int'(band);
          if (dut.state == BAND_SEARCH || dut.u_dlf.band_held != held_band) moved++;
          if (freq_fault) flagged = 1'b1;
          if (lock) relock_at = i;
          if (dut.state == FAIL) break;
        end
        hold_lock(500, more);
        if (freq_fault) flagged = 1'b1;
        relocked = real'(dut.integrator) / 256.0;

        figures = {figures, $sformatf(" %0d", relock_at)};
        $display("s3 relock held ends: target %.3f, return %.4f of a period, I %.3f held on band %0d, lock low %.0f ns after the stop, ref_lost %0d, LOCK again %0d cycles after the return, band %0d to %0d, band search or re-centring on %0d cycles, I %.3f after, drops %0d, freq_fault %0d",
                 targets[level], (real'(phase) + 0.5) / real'(PHASES), held, held_band, low_at, lost_seen,
                 relock_at, band_low, band_high, moved, relocked, more, flagged);
        if (lock_at < 0 || drops != 0
            || int'($floor(held)) != int'($floor(targets[level])) || low_at < 0.0 || low_at > LOW_LIMIT_NS
            || lock_in_dropout || !lost_seen || relock_at < 0 || relock_at > RELOCK_LIMIT || moved != 0
            || band_high - band_low > 1 || band != held_band || more != 0 || flagged
            || relocked - held > 1.0 || held - relocked > 1.0) begin
          ok = 1'b0;
          why = {why, $sformatf(" %.3f at %0d (%0d)", targets[level], phase, relock_at)};
        end
        if (relock_at < 0) level_worst = 2000;
        else if (relock_at > level_worst) level_worst = relock_at;
        if (low_at > low_worst) low_worst = low_at;
      end
      $display("s3 relock held ends: target %.3f, cycles from the return to LOCK at 16 phases:%s", targets[level],
               figures);
      if (level_worst > worst) worst = level_worst;
    end
    $display("s3 relock held ends: worst %0d cycles from the return to LOCK (limit %0d), lock low at most %.0f ns after the stop (limit %.0f)",
             worst, RELOCK_LIMIT, low_worst, LOW_LIMIT_NS);
    report("s3_relock_held_ends", ok, why);
  endtask

  // R17: a short reference gap discards its window and never flags
  task automatic case_r17_ref_gap();
    bit ok = 1'b1;
    string why = "";
    for (int gap = 11; gap <= 20; gap += 3) begin
      bit locked;
      int flags, discarded;
      logic toggle;
      lock_on_band_16(locked);
      repeat (300) @(negedge clk_ref);
      ref_stopped = 1'b1;
      #(20 * gap);
      ref_stopped = 1'b0;
      flags = 0;
      discarded = 0;
      toggle = dut.window_toggle;
      for (int i = 0; i < 3000; i++) begin
        @(negedge clk_ref);
        #1;
        if (freq_fault) flags++;
        if (dut.window_toggle != toggle && !dut.mon_valid) discarded++;
        toggle = dut.window_toggle;
      end
      $display("reference gap of %0d edges: %0d cycles flagged, %0d windows discarded", gap, flags, discarded);
      if (!locked || flags != 0 || discarded != 1) begin
        ok = 1'b0;
        why = {why, $sformatf(" %0d", gap)};
      end
    end
    report("r17_ref_gap", ok, why);
  endtask

  // R15: a reference lost during the band search restarts the search and locks on frequency
  task automatic case_r15_ref_search();
    bit ok = 1'b1;
    int track_at, lock_at, restarts;
    bench_reset(0.0);
    model.target_band = 12.0;
    model.target_fine = 125.2;
    start_cold(5'd16);
    pattern_mode = 1'b0;
    for (int i = 0; i < 200 && dut.state != BAND_SEARCH; i++) @(negedge clk_ref);
    repeat (150) @(negedge clk_ref);
    ref_stopped = 1'b1;
    #2000;
    ref_stopped = 1'b0;
    restarts = 0;
    for (int i = 0; i < 20; i++) begin
      @(negedge clk_ref);
      #1;
      if (dut.state == BAND_SEARCH && dut.u_band_search.bit_index == 3'd4) restarts++;
    end
    loop_to_lock(3000, track_at, lock_at);
    repeat (1500) @(negedge clk_ref);
    $display("reference lost in the band search: search restarted %0d, LOCK %0d cycles later, band %0d, I %.2f, lock %0d, freq_fault %0d",
             restarts > 0, lock_at, band, real'(dut.integrator) / 256.0, lock, freq_fault);
    if (restarts == 0 || lock_at < 0 || band != 5'd12 || !lock || freq_fault) ok = 1'b0;
    report("r15_ref_search", ok, "");
  endtask

  // illegal register values are refused, each with its STATUS bit
  task automatic case_illegal_writes();
    bit ok = 1'b1;
    string why = "";
    logic [15:0] status, value;
    logic [15:0] writes [4] = '{16'h040d, 16'h57b8, 16'h80fa, 16'h0100};
    logic [2:0]  addresses [4] = '{ADDR_CTRL, ADDR_GAIN_ACQ, 3'd3, 3'd6};
    logic [15:0] legal [4] = '{16'h0409, 16'h57b7, 16'h83fa, 16'h0019};
    bench_reset(0.0);
    for (int k = 0; k < 4; k++) begin
      logic [15:0] old;
      reg_read(addresses[k], old);
      reg_write(addresses[k], writes[k]);
      reg_read(addresses[k], value);
      reg_read(ADDR_STATUS, status);
      $display("illegal write 0x%04h to %0d: read 0x%04h before and 0x%04h after, STATUS 0x%04h", writes[k],
               addresses[k], old, value, status);
      if (value != old || !status[10 + k] || dut.state != RESET) begin
        ok = 1'b0;
        why = {why, $sformatf(" %0d", addresses[k])};
      end
      if (k > 0) begin
        reg_write(addresses[k], legal[k]);
        reg_read(ADDR_STATUS, status);
        if (status[10 + k]) begin
          ok = 1'b0;
          why = {why, $sformatf(" %0d not cleared", addresses[k])};
        end
      end
    end
    report("illegal_writes", ok, why);
  endtask

  // The reference stops low at a falling edge and misses the given number of rising edges, then
  // resumes on its own grid with the divided clock moved by a share of a period. The model's phase
  // stands still while the reference is stopped, so the return phase is set here.
  task automatic ref_dropout(input int edges, input real share);
    @(negedge clk_ref);
    ref_stopped = 1'b1;
    #(20.0 * real'(edges) + 5.0);
    model.error = model.error + share;
    ref_stopped = 1'b0;
  endtask

  // R19, R34: preset fine 10 (or 245) on band 16 with the target 15.5 to 16.5 LSB from that end of
  // the fine range, at 8.2 and 5.0 ps per LSB and 300 ps of phase error. Each start locks or re-centres
  // within 200 cycles of ACQUIRE, a lock that rises holds, and a re-centred start locks on frequency on
  // the next band.
  task automatic case_r19_recentre_bound();
    localparam int POSITIONS = 6;
    localparam int LIMIT = 200;
    real distances [POSITIONS] = '{15.5, 15.75, 15.98, 16.1, 16.3, 16.5};
    real gains [2] = '{8.2, 5.0};
    bit  ok = 1'b1;
    string why = "";
    int  worst = 0;
    for (int g = 0; g < 2; g++) begin
      for (int side = 0; side < 2; side++) begin
        string figures = "";
        for (int k = 0; k < POSITIONS; k++) begin
          int first_at, lock_at, recentred, drops;
          bit found;
          real mean, error, target;
          target = side == 0 ? distances[k] : 256.0 - distances[k];
          bench_reset(0.0);
          model.lsb_ps = gains[g];
          model.target_band = 16.0;
          model.target_fine = target;
          start_preset(5'd16, side == 0 ? 8'd10 : 8'd245);
          pattern_mode = 1'b0;
          wait_acquire(200, found);
          model.error = 300.0 / model.ref_period_ps;
          first_at = -1;
          lock_at = -1;
          recentred = 0;
          for (int i = 1; i <= 2000 && lock_at < 0; i++) begin
            @(negedge clk_ref);
            if (dut.recentre) begin
              recentred++;
              if (first_at < 0) first_at = i;
            end
            #1;
            if (dut.state == LOCK) begin
              lock_at = i;
              if (first_at < 0) first_at = i;
            end
            if (dut.state == FAIL) break;
          end
          hold_lock_mean(500, drops, mean);
          error = mean - target_here();
          if (error < 0.0) error = -error;
          figures = {figures, $sformatf(" %0d%s", first_at, recentred != 0 ? "r" : "")};
          if (first_at < 0 || first_at > worst) worst = first_at < 0 ? 2000 : first_at;
          if (!found || first_at < 0 || first_at > LIMIT || lock_at < 0 || drops != 0 || error > 0.5
              || recentred > 1 || int'(band) != (recentred == 0 ? 16 : side == 0 ? 15 : 17)) begin
            ok = 1'b0;
            why = {why, $sformatf(" %.2f ps %.2f (%0d)", gains[g], target, first_at)};
          end
        end
        $display("r19 re-centre bound: %.1f ps per LSB, preset %0d, target 15.5, 15.75, 15.98, 16.1, 16.3 and 16.5 LSB from that end, cycles from ACQUIRE to LOCK or re-centring (r):%s",
                 gains[g], side == 0 ? 10 : 245, figures);
      end
    end
    model.lsb_ps = 9.0;
    $display("r19 re-centre bound: worst %0d cycles to LOCK or re-centring (limit %0d)", worst, LIMIT);
    report("r19_recentre_bound", ok, why);
  endtask

  // R20: reference gaps in LOCK at N = 16, of 11 to 20 missed edges at fmon delays of 0, 2.5, 5 and
  // 7.5 ns. Where the watchdog's 32 fmon cycles end, 15 missed edges (320 ns without a rising edge) are
  // also run with fmon 0 to 1.5 % fast during the gap, in steps of 0.1 %, at the same four delays, so
  // that ref_lost rises for as little as one fmon cycle. A gap that sets ref_lost drops lock once, the
  // sequencer leaves LOCK with sticky loss and LOCK returns within 100 cycles; a gap that does not
  // leaves lock, the state and sticky loss alone.
  task automatic ref_gap_in_lock(input int gap, input real delay_ns, input real fmon_fast, output bit ok,
                                 output bit lost, output int relock_at);
    bit locked, left_lock, fell;
    logic [15:0] status;
    lock_on_band_16(locked);
    model.fmon_delay_ns = delay_ns;
    repeat (4) @(negedge clk_ref);
    model.fmon_offset = fmon_fast;
    fork
      ref_dropout(gap, 0.0);
      begin
        lost = 1'b0;
        fell = 1'b0;
        while (!ref_stopped) #0.1;
        while (ref_stopped) begin
          #0.1;
          if (ref_lost) lost = 1'b1;
          if (!lock) fell = 1'b1;
        end
      end
    join
    model.fmon_offset = 0.0;
    left_lock = 1'b0;
    relock_at = -1;
    for (int i = 1; i <= 400 && relock_at < 0; i++) begin
      @(posedge clk_ref);
      if (ref_lost) lost = 1'b1;
      if (!lock) fell = 1'b1;
      if (dut.state != LOCK) left_lock = 1'b1;
      if (left_lock && lock) relock_at = i;
      if (!left_lock && i >= 200) break;
    end
    reg_read(ADDR_STATUS, status);
    ok = locked && lost == fell && lost == left_lock && lost == status[4] && lock
         && !(lost && (relock_at < 0 || relock_at > 100));
  endtask

  task automatic case_r20_ref_gap_lock();
    bit ok = 1'b1;
    string why = "";
    int worst = 0;
    int losses = 0;
    int runs = 0;
    for (int gap = 11; gap <= 20; gap++) begin
      string figures = "";
      for (int phase = 0; phase < 4; phase++) begin
        bit run_ok, lost;
        int relock_at;
        ref_gap_in_lock(gap, 2.5 * real'(phase), 0.0, run_ok, lost, relock_at);
        runs++;
        figures = {figures, lost ? $sformatf(" %0d", relock_at) : " -"};
        if (lost) losses++;
        if (relock_at > worst) worst = relock_at;
        if (!run_ok) begin
          ok = 1'b0;
          why = {why, $sformatf(" %0d at %.1f ns", gap, 2.5 * real'(phase))};
        end
      end
      $display("r20 gap in LOCK: %0d edges, at fmon delays 0, 2.5, 5 and 7.5 ns, cycles from the return to LOCK after a loss (- for none):%s",
               gap, figures);
    end
    for (int phase = 0; phase < 4; phase++) begin
      string figures = "";
      for (int fast = 0; fast <= 15; fast++) begin
        bit run_ok, lost;
        int relock_at;
        ref_gap_in_lock(15, 2.5 * real'(phase), 0.001 * real'(fast), run_ok, lost, relock_at);
        runs++;
        figures = {figures, lost ? $sformatf(" %0d", relock_at) : " -"};
        if (lost) losses++;
        if (relock_at > worst) worst = relock_at;
        if (!run_ok) begin
          ok = 1'b0;
          why = {why, $sformatf(" 15 at %.1f ns, %.1f %%", 2.5 * real'(phase), 0.1 * real'(fast))};
        end
      end
      $display("r20 gap in LOCK: 15 edges, fmon delay %.1f ns, fmon 0 to 1.5 %% fast in steps of 0.1 %%, cycles from the return to LOCK after a loss (- for none):%s",
               2.5 * real'(phase), figures);
    end
    $display("r20 gap in LOCK: %0d of %0d gaps set ref_lost, worst relock %0d cycles (limit 100)", losses, runs, worst);
    if (losses == 0 || losses == runs) begin
      ok = 1'b0;
      why = {why, " no gap on each side of the watchdog's time"};
    end
    report("r20_ref_gap_lock", ok, why);
  endtask

  // R21: a TRACK window whose last signs are a run of 9, 10 or 11. The run going on through the count
  // wait refuses the window, and the same run ending at the window's end locks at its count.
  task automatic case_r21_window_run();
    bit ok = 1'b1;
    string why = "";
    for (int run = 9; run <= 11; run++) begin
      for (int goes_on = 1; goes_on >= 0; goes_on--) begin
        bit reached, placed, locked_early;
        int index, lock_after;
        bench_reset(0.0);
        start_cold(5'd16);
        play_to(TRACK, 800, reached);

        // lock pattern until the next sign is the one before the run's first
        placed = 1'b0;
        index = 0;
        for (int i = 0; i < 200 && reached && !placed; i++) begin
          if (dut.u_lock_detect.window_level && !dut.u_lock_detect.waiting
              && int'(dut.u_lock_detect.count) == 31 - run && i > 8)
            placed = 1'b1;
          else begin
            play_settled(LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - index % LOCK_PATTERN_LENGTH]);
            index++;
          end
        end
        locked_early = dut.state != TRACK;
        play_settled(1'b0);
        repeat (run) play_settled(1'b1);
        lock_after = -1;
        if (goes_on == 1) begin
          for (int i = 1; i <= 16 - run && dut.state == TRACK; i++) begin
            play_settled(1'b1);
            if (lock) lock_after = i;
          end
        end else begin
          for (int i = 1; i <= 12 && lock_after < 0; i++) begin
            play_settled(i == 1 ? 1'b0 : LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - (index + i) % LOCK_PATTERN_LENGTH]);
            if (lock) lock_after = i;
          end
          for (int i = 0; i < GLITCH_CYCLES; i++)
            play_settled(LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - (index + 13 + i) % LOCK_PATTERN_LENGTH]);
        end
        $display("r21 window run: run of %0d at the window's end %s: state %0d, LOCK %0d signs after the window",
                 run, goes_on == 1 ? "going on to 16" : "ending there", dut.state, lock_after);
        if (!reached || !placed || locked_early || (goes_on == 1) != (lock_after < 0)
            || goes_on == 1 && dut.state != ACQUIRE || goes_on == 0 && (lock_after > 6 || !lock)) begin
          ok = 1'b0;
          why = {why, $sformatf(" %0d%s", run, goes_on == 1 ? " on" : "")};
        end
      end
    end
    report("r21_window_run", ok, why);
  endtask

  // R22: a 2 us dropout in TRACK at four points after its entry and four return phases, from a preset
  // start 1.3 LSB below the target (TRACK entered near the target) or 4.3 LSB below it (TRACK entered
  // with I still 1 LSB off, and stepped back a gear about 15 cycles later, so its points come earlier).
  // The relock ladder starts at the return, with no band search, and LOCK comes within 100 cycles.
  task automatic dropout_track_sweep(input logic [7:0] preset_fine, input int points [4], input string name,
                                     output bit ok, output string why, output int worst);
    localparam int RELOCK_LIMIT = 100;
    ok = 1'b1;
    why = "";
    worst = 0;
    for (int k = 0; k < 4; k++) begin
      string figures = "";
      for (int phase = 0; phase < 4; phase++) begin
        bit found, tracking, relock_ladder;
        int relock_at, searched;
        bench_reset(0.0);
        model.target_band = 16.0;
        model.target_fine = 128.3;
        start_preset(5'd16, preset_fine);
        pattern_mode = 1'b0;
        wait_acquire(200, found);
        for (int i = 0; i < 400 && dut.state != TRACK; i++) @(negedge clk_ref);
        repeat (points[k]) @(negedge clk_ref);
        #1 tracking = dut.state == TRACK;
        ref_dropout(100, (real'(phase) + 0.5) / 4.0);
        relock_at = -1;
        relock_ladder = 1'b0;
        searched = 0;
        for (int i = 1; i <= 2000 && relock_at < 0; i++) begin
          @(posedge clk_ref);
          if (dut.u_seq.start_relock && dut.state == TRACK) relock_ladder = 1'b1;
          if (dut.state == BAND_SEARCH) searched++;
          if (lock) relock_at = i;
        end
        figures = {figures, $sformatf(" %0d", relock_at)};
        if (relock_at < 0 || relock_at > worst) worst = relock_at < 0 ? 2000 : relock_at;
        if (!found || !tracking || !relock_ladder || searched != 0 || relock_at < 0 || relock_at > RELOCK_LIMIT) begin
          ok = 1'b0;
          why = {why, $sformatf(" %0d at %0d (%0d)", points[k], phase, relock_at)};
        end
      end
      $display("%s: preset %0d, target 128.3, %0d cycles after TRACK entry, cycles from the return to LOCK at four return phases:%s",
               name, preset_fine, points[k], figures);
    end
    $display("%s: worst %0d cycles (limit %0d)", name, worst, RELOCK_LIMIT);
  endtask

  task automatic case_r22_dropout_track();
    bit ok;
    string why;
    int worst;
    dropout_track_sweep(8'd127, '{1, 8, 16, 28}, "r22 dropout in TRACK", ok, why, worst);
    report("r22_dropout_track", ok, why);
  endtask

  task automatic case_r22_dropout_track_entry();
    bit ok;
    string why;
    int worst;
    dropout_track_sweep(8'd124, '{1, 4, 7, 10}, "r22 dropout at TRACK entry", ok, why, worst);
    report("r22_dropout_track_entry", ok, why);
  endtask

  // A cold (0.5 % off) or preset (20 LSB off) start of either sign, to ACQUIRE, with fmon at N = 16
  task automatic acquire_start(input int kind, input int sign, output bit found, output real started_at);
    real edge_at;
    bench_reset(0.0);

    // fmon's phase on the reference set alike in every run, so that a run repeats the one before it
    @(negedge clk_ref);
    edge_at = $realtime;
    @(posedge clk_mon);
    model.fmon_delay_ns = 10.0 - ($realtime - edge_at);
    model.target_band = 16.0;
    started_at = $realtime;
    if (kind == 0) begin
      model.target_fine = target_for_offset(sign == 0 ? 0.005 : -0.005);
      start_cold(5'd16);
    end else begin
      model.target_fine = sign == 0 ? 148.3 : 108.3;
      start_preset(5'd16, 8'd128);
    end
    pattern_mode = 1'b0;
    wait_acquire(1000, found);
  endtask

  // R33: a 2 us dropout at five points of a cold ACQUIRE (0.5 % off either way) and of a preset one
  // (20 LSB off either way), two return phases each. The points are set from a first run of the same
  // start without a dropout, from the second cycle of ACQUIRE to its third last. The ladder that
  // ACQUIRE began with starts again from the held codes (or the relock ladder, where the last shift to
  // TRACK comes before the return is seen), and LOCK comes within the cold-lock limit of 20 us from the
  // start, with no timeout or band-search restart.
  task automatic case_r33_dropout_acquire();
    localparam real COLD_LOCK_LIMIT_US = 20.0;
    bit ok = 1'b1;
    string why = "";
    real worst = 0.0;
    for (int kind = 0; kind < 2; kind++) begin
      for (int sign = 0; sign < 2; sign++) begin
        string figures = "";
        int length;
        int points [5];
        bit found;
        real start_at;
        acquire_start(kind, sign, found, start_at);
        length = 0;
        for (int i = 0; i < 2000 && dut.state == ACQUIRE; i++) begin
          @(negedge clk_ref);
          #1 length++;
        end
        points = '{1, length / 4, length / 2, 3 * length / 4, length - 3};
        for (int k = 0; k < 5; k++) begin
          for (int phase = 0; phase < 2; phase++) begin
            bit acquiring, again, relocked, restarted;
            int searched;
            logic [3:0] kp_after;
            real lock_us;
            acquire_start(kind, sign, found, start_at);
            repeat (points[k]) @(negedge clk_ref);
            #1 acquiring = dut.state == ACQUIRE;
            ref_dropout(100, (real'(phase) + 0.25) / 2.0);
            again = 1'b0;
            relocked = 1'b0;
            kp_after = 4'd0;
            searched = 0;
            lock_us = -1.0;
            for (int i = 1; i <= 3000 && lock_us < 0.0; i++) begin
              @(negedge clk_ref);
              if (dut.u_seq.ladder_again) again = 1'b1;
              if (i <= 6 && dut.state == TRACK && dut.u_seq.start_relock) relocked = 1'b1;
              #1;
              if (i <= 6 && again && kp_after == 4'd0) kp_after = dut.kp_log;
              if (dut.state == BAND_SEARCH) searched++;
              if (lock) lock_us = ($realtime - start_at) / 1000.0;
              if (dut.state == FAIL) break;
            end
            restarted = dut.restarted;
            figures = {figures, $sformatf(" %.2f", lock_us)};
            if (lock_us < 0.0 || lock_us > worst) worst = lock_us < 0.0 ? 100.0 : lock_us;
            if (!found || !acquiring || !(again && kp_after == (kind == 0 ? 4'd7 : 4'd5) || relocked) || searched != 0
                || restarted || lock_us < 0.0 || lock_us > COLD_LOCK_LIMIT_US) begin
              ok = 1'b0;
              why = {why, $sformatf(" %s %0d %0d at %0d (%.2f)", kind == 0 ? "cold" : "preset", sign, points[k],
                                    phase, lock_us)};
              $display("r33 dropout in ACQUIRE: missed with ACQUIRE at the dropout %0d, ladder again %0d at log2 Kp %0d, relock from TRACK %0d, band search on %0d cycles, restarted %0d",
                       acquiring, again, kp_after, relocked, searched, restarted);
            end
          end
        end
        $display("r33 dropout in ACQUIRE: %s start, target %s, ACQUIRE %0d cycles without a dropout, dropout %0d, %0d, %0d, %0d and %0d cycles into it, us from the start to LOCK at two return phases each:%s",
                 kind == 0 ? "cold" : "preset", kind == 0 ? (sign == 0 ? "0.5 % slower" : "0.5 % faster")
                 : (sign == 0 ? "20 LSB slower" : "20 LSB faster"), length, points[0], points[1], points[2],
                 points[3], points[4], figures);
      end
    end
    $display("r33 dropout in ACQUIRE: worst %.2f us from the start to LOCK (limit %.0f)", worst, COLD_LOCK_LIMIT_US);
    report("r33_dropout_acquire", ok, why);
  endtask

  // R32: locked 14 LSB further in, then held 8.5 to 16 LSB from either end as the target drifts out,
  // which the bound of 8 in LOCK allows. After a 2 us dropout at eight return phases the relock keeps
  // that bound, and LOCK returns within 100 cycles with no re-centring or band search, the band and I
  // restored.
  task automatic case_r32_relock_held_near_ends();
    localparam int LEVELS = 10;
    localparam int PHASES = 8;
    localparam int RELOCK_LIMIT = 100;
    real targets [LEVELS] = '{8.5, 10.3, 12.1, 14.6, 16.0, 247.5, 245.7, 243.9, 241.4, 240.0};
    bit  ok = 1'b1;
    string why = "";
    int  worst = 0;
    for (int level = 0; level < LEVELS; level++) begin
      string figures = "";
      for (int phase = 0; phase < PHASES; phase++) begin
        int track_at, lock_at, drops, more, relock_at, moved;
        real held, relocked;
        logic [4:0] held_band;
        lock_at_level_from(targets[level], 14.0, track_at, lock_at, drops, held, held_band);
        ref_dropout(100, (real'(phase) + 0.5) / real'(PHASES));
        relock_at = -1;
        moved = 0;
        for (int i = 1; i <= 2000 && relock_at < 0; i++) begin
          @(posedge clk_ref);
          if (dut.state == BAND_SEARCH || dut.u_dlf.band_held != held_band || dut.recentre) moved++;
          if (lock) relock_at = i;
          if (dut.state == FAIL) break;
        end
        hold_lock(300, more);
        relocked = real'(dut.integrator) / 256.0;
        figures = {figures, $sformatf(" %0d", relock_at)};
        if (relock_at < 0 || relock_at > worst) worst = relock_at < 0 ? 2000 : relock_at;
        if (lock_at < 0 || drops != 0 || held_band != 5'd16 || held - targets[level] > 1.0
            || targets[level] - held > 1.0 || relock_at < 0 || relock_at > RELOCK_LIMIT || moved != 0
            || band != held_band || more != 0
            || relocked - held > 1.0 || held - relocked > 1.0) begin
          ok = 1'b0;
          why = {why, $sformatf(" %.1f at %0d (%0d)", targets[level], phase, relock_at)};
          $display("r32 relock held near ends: target %.1f at phase %0d missed: LOCK at %0d, drops %0d, I %.3f held on band %0d, band or re-centring moved on %0d cycles, band %0d after, drops after %0d, I %.3f after",
                   targets[level], phase, lock_at, drops, held, held_band, moved, band, more, relocked);
        end
      end
      $display("r32 relock held near ends: target %.1f, cycles from the return to LOCK at %0d phases:%s",
               targets[level], PHASES, figures);
    end
    $display("r32 relock held near ends: worst %0d cycles (limit %0d)", worst, RELOCK_LIMIT);
    report("r32_relock_held_near_ends", ok, why);
  endtask

  // R37 relock rules, on recorded lock signs with an ideal fmon. A loss by a run of 16 starts the relock
  // ladder with I frozen to the first change and then running, and a run of 16 after that change
  // enters the preset ladder (Kp = 32, Ki = 2) from the codes it has. A loss by a frequency fault starts
  // the same ladder, and only a returning reference holds I through it.
  task automatic case_r37_relock_rule();
    bit ok = 1'b1;
    string why = "";
    bit reached;
    logic last, s;
    logic [15:0] held, shifted;
    logic [4:0] held_band;
    int count, moved_by;

    // loss by a run, first change, then a run of 16
    pattern_to_lock(reached, last);
    s = !last;
    held_band = band;
    repeat (16) play_settled(s);
    play_settled(last);
    held = dut.integrator;
    count = 1;
    while (count < 20 && dut.kp_log != 4'd5) begin
      play_settled(last);
      count++;
    end
    shifted = dut.integrator;
    play_settled(last);
    moved_by = int'(dut.integrator) - int'(shifted);
    $display("r37 relock rule: run of %0d after the first change, then log2 Kp %0d, Ki 2^(%0d-8), frozen %0d, relock %0d, ladder %0d, band %0d (held %0d), I %0d then moved by %0d, state %0d",
             count, dut.kp_log, dut.ki_log, dut.frozen, dut.u_dlf.relock, dut.u_seq.ladder, band, held_band,
             shifted, moved_by, dut.state);
    if (!reached || count != 16 || dut.kp_log != 4'd5 || dut.ki_log != 4'd9 || dut.frozen || dut.u_dlf.relock
        || dut.u_seq.ladder != 2'd1 || band != held_band || int'(shifted) == int'(held)
        || moved_by != (last ? 512 : -512) || dut.state != ACQUIRE) begin
      ok = 1'b0;
      why = "run after the first change";
    end

    // loss by a frequency fault, fmon 1.5 % fast with lock signs
    pattern_to_lock(reached, last);
    model.fmon_offset = 0.015;
    count = 0;
    while (count < 3000 && dut.state == LOCK) begin
      play_settled(LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - count % LOCK_PATTERN_LENGTH]);
      count++;
    end
    $display("r37 relock rule: fmon 1.5 %% fast, LOCK left after %0d signs with freq_fault %0d, state %0d, log2 Kp %0d, Ki 2^(%0d-8), frozen %0d, held ladder %0d",
             count, freq_fault, dut.state, dut.kp_log, dut.ki_log, dut.frozen, dut.u_dlf.ladder_held);
    if (!reached || !freq_fault || dut.state != ACQUIRE || dut.kp_log != 4'd7 || dut.ki_log != 4'd4 || !dut.frozen
        || dut.u_dlf.ladder_held || !dut.u_seq.moved) begin
      ok = 1'b0;
      why = {why, " frequency fault"};
    end
    model.fmon_offset = 0.0;

    // returning reference: I held through the ladder
    pattern_to_lock(reached, last);
    ref_dropout(100, 0.0);
    count = 0;
    while (count < 20 && dut.state == LOCK) begin
      play_settled(LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - count % LOCK_PATTERN_LENGTH]);
      count++;
    end
    s = pattern_sign;
    held = dut.integrator;
    play_settled(!s);
    play_settled(!s);
    play_settled(s);
    play_settled(s);
    $display("r37 relock rule: reference back, LOCK left after %0d signs, log2 Kp %0d, frozen %0d, held ladder %0d, I %0d then %0d after two changes",
             count, dut.kp_log, dut.frozen, dut.u_dlf.ladder_held, held, dut.integrator);
    if (!reached || dut.state != ACQUIRE || !dut.u_dlf.ladder_held || dut.u_seq.moved || dut.integrator != held) begin
      ok = 1'b0;
      why = {why, " returning reference"};
    end
    report("r37_relock_rule", ok, why);
  endtask

  // R37: frequency steps in LOCK. The loop locks at 128.354 on band 16 and the target code then moves
  // by a number of LSB (up makes the DCO fast at the held code), as a supply or load step would. Every
  // step relocks with no band search, within the cold-lock limit of 20 us, and holds lock on the new
  // target for 1500 cycles, which takes in the monitor window that saw the step. A step that never
  // drops lock counts 0 cycles.
  localparam int STEP_RELOCK_LIMIT = 1000;
  localparam int STEP_WATCH = 4000;
  localparam int STEP_HOLD = 1500;
  int step_runs = 0;
  int step_relock_worst = 0;
  int step_band_searches = 0;

  task automatic frequency_step(input real gain, input real size, output int relock_at, output int searches,
                                output bit ok);
    int track_at, lock_at, drops, loss_at, more;
    bit lost, searching;
    real mean, error;
    bench_reset(300.0);
    model.lsb_ps = gain;
    model.target_band = 16.0;
    model.target_fine = 128.354;
    start_preset(5'd16, 8'd128);
    loop_to_lock(4000, track_at, lock_at);
    hold_lock(300, drops);

    #1 model.target_fine = model.target_fine + size;
    lost = 1'b0;
    searching = 1'b0;
    searches = 0;
    loss_at = -1;
    relock_at = -1;
    for (int i = 1; i <= STEP_WATCH && relock_at < 0; i++) begin
      @(posedge clk_ref);
      if (dut.state == BAND_SEARCH && !searching) searches++;
      searching = dut.state == BAND_SEARCH;
      if (!lost && !lock) begin
        lost = 1'b1;
        loss_at = i;
      end
      if (lost && lock) relock_at = i - loss_at;
      if (!lost && i >= STEP_HOLD) relock_at = 0;
      if (dut.state == FAIL) break;
    end

    more = 0;
    mean = 0.0;
    if (relock_at >= 0) begin
      for (int i = 0; i < STEP_HOLD; i++) begin
        @(posedge clk_ref);
        if (dut.state == BAND_SEARCH && !searching) searches++;
        searching = dut.state == BAND_SEARCH;
        if (!lock) more++;
        mean += real'(dut.integrator) / 256.0;
      end
      mean = mean / real'(STEP_HOLD);
    end
    error = mean - target_here();
    if (error < 0.0) error = -error;

    ok = lock_at >= 0 && drops == 0 && relock_at >= 0 && relock_at <= STEP_RELOCK_LIMIT && searches == 0
         && more == 0 && band == 5'd16 && error <= 0.5;
    if (!ok)
      $display("r37 step missed: %.2f ps per LSB, %.2f LSB, first LOCK at %0d, drops %0d, loss at %0d, LOCK again %0d cycles after the loss, %0d band searches, %0d cycles out of lock after it, band %0d, mean I %.3f for a target of %.3f, state %0d",
               gain, size, lock_at, drops, loss_at, relock_at, searches, more, band, mean, target_here(),
               dut.state);

    step_runs++;
    step_band_searches += searches;
    if (relock_at < 0) step_relock_worst = STEP_WATCH;
    else if (relock_at > step_relock_worst) step_relock_worst = relock_at;
  endtask

  // Steps of 1 to 24 LSB of either sign at the three fine gains
  task automatic case_r37_step_relock();
    real gains [3] = '{5.0, 6.8, 9.0};
    bit  ok = 1'b1;
    string why = "";
    for (int g = 0; g < 3; g++) begin
      int gain_worst = 0;
      int gain_searches = 0;
      for (int direction = 0; direction < 2; direction++) begin
        string figures = "";
        string way;
        for (int size = 1; size <= 24; size++) begin
          int relock_at, searches;
          bit run_ok;
          frequency_step(gains[g], direction == 0 ? real'(size) : -real'(size), relock_at, searches, run_ok);
          figures = {figures, $sformatf(" %0d%s", relock_at, searches != 0 ? "s" : "")};
          if (relock_at < 0 || relock_at > gain_worst) gain_worst = relock_at < 0 ? STEP_WATCH : relock_at;
          gain_searches += searches;
          if (!run_ok) begin
            ok = 1'b0;
            why = {why, $sformatf(" %.1f ps %0d (%0d)", gains[g], direction == 0 ? size : -size, relock_at)};
          end
        end
        way = direction == 0 ? "up" : "down";
        $display("r37 step relock: %.2f ps per LSB, target %s by 1 to 24 LSB, cycles from the loss to LOCK (s after a band search):%s",
                 gains[g], way, figures);
      end
      $display("r37 step relock: %.2f ps per LSB, worst %0d cycles, %0d band searches", gains[g], gain_worst,
               gain_searches);
    end
    model.lsb_ps = 9.0;
    report("r37_step_relock", ok, why);
  endtask

  // Steps of 1.2 % of f of either sign at the three fine gains (48, 35.3 and 26.7 LSB)
  task automatic case_r37_step_large();
    localparam real SHARE = 0.012;
    real gains [3] = '{5.0, 6.8, 9.0};
    bit  ok = 1'b1;
    string why = "";
    for (int g = 0; g < 3; g++) begin
      string figures = "";
      real size;
      size = SHARE * model.ref_period_ps / gains[g];
      for (int direction = 0; direction < 2; direction++) begin
        int relock_at, searches;
        bit run_ok;
        frequency_step(gains[g], direction == 0 ? size : -size, relock_at, searches, run_ok);
        figures = {figures, $sformatf(" %0d%s", relock_at, searches != 0 ? "s" : "")};
        if (!run_ok) begin
          ok = 1'b0;
          why = {why, $sformatf(" %.1f ps %.1f (%0d)", gains[g], direction == 0 ? size : -size, relock_at)};
        end
      end
      $display("r37 step large: %.2f ps per LSB, target up and down by %.1f LSB (1.2 %%), cycles from the loss to LOCK (s after a band search):%s",
               gains[g], size, figures);
    end
    model.lsb_ps = 9.0;
    report("r37_step_large", ok, why);
  endtask

  // R23: the reference lost, then fmon stopped before it returns, in LOCK and in the band search. The
  // return is one event, no lock rises, and the sequencer ends in FAIL with cal_fail through the
  // acquisition timeout or the band search's missing count.
  task automatic case_r23_fmon_stop();
    localparam int FAIL_LIMIT = 3000;
    bit ok = 1'b1;
    string why = "";
    for (int point = 0; point < 2; point++) begin
      bit locked, lock_seen;
      int fail_at;
      if (point == 0)
        lock_on_band_16(locked);
      else begin
        bench_reset(0.0);
        model.target_band = 12.0;
        model.target_fine = 125.2;
        start_cold(5'd16);
        pattern_mode = 1'b0;
        for (int i = 0; i < 200 && dut.state != BAND_SEARCH; i++) @(negedge clk_ref);
        repeat (150) @(negedge clk_ref);
        locked = dut.state == BAND_SEARCH;
      end
      fork
        ref_dropout(100, 0.25);
        begin
          #1000;
          model.fmon_stopped = 1'b1;
        end
      join
      fail_at = -1;
      lock_seen = 1'b0;
      for (int i = 1; i <= FAIL_LIMIT && fail_at < 0; i++) begin
        @(negedge clk_ref);
        #1;
        if (lock) lock_seen = 1'b1;
        if (dut.state == FAIL && cal_fail) fail_at = i;
      end
      $display("r23 fmon stop: reference lost %s, then fmon stopped: FAIL with cal_fail %0d cycles after the return, lock seen %0d, ref_lost %0d",
               point == 0 ? "in LOCK" : "in the band search", fail_at, lock_seen, ref_lost);
      if (!locked || fail_at < 0 || lock_seen) begin
        ok = 1'b0;
        why = {why, point == 0 ? " in LOCK" : " in the band search"};
      end
      cal_fail_cases++;
    end
    report("r23_fmon_stop", ok, why);
  endtask

  // Where the first lock window's count arrives after TRACK entry, in cycles from the monitor window's
  // last cycle (0 there, negative before it, 1 on from the first cycle of the monitor's wait), and
  // where the monitor's verdict falls on the same scale. Both are taken as the falling edge sees them.
  bit arrival_armed = 1'b0;
  int arrival_position = 0;
  int verdict_position = 0;
  int since_window_last = 1000;

  function automatic int monitor_position();
    if (since_window_last <= 64) return since_window_last;
    if (dut.u_monitor.window_level) return int'(dut.u_monitor.window_count) - 1023;
    return -2000;
  endfunction

  always @(negedge clk_ref) begin
    if (dut.u_monitor.window_level && dut.u_monitor.window_count == 10'd1023 && !dut.u_monitor.waiting)
      since_window_last = 0;
    else if (since_window_last < 1000)
      since_window_last++;
    if (arrival_armed && dut.state == TRACK && dut.u_lock_detect.waiting && dut.u_lock_detect.arrived) begin
      arrival_position = monitor_position();
      arrival_armed = 1'b0;
    end
    if (dut.u_monitor.judged)
      verdict_position = monitor_position();
  end

  // Preset start in pattern mode, D cycles of alternating signs in ACQUIRE (which never shift a gear),
  // runs of two to TRACK, then the lock pattern for 160 signs, with fmon off by a share
  task automatic monitor_phase_run(input int delay, input real fmon_offset, output bit locked);
    bit reached;
    bench_reset(0.0);
    model.fmon_offset = fmon_offset;
    start_preset(5'd16, 8'd128);
    for (int i = 0; i < 200 && dut.state != ACQUIRE; i++) play(i % 2 == 0);
    for (int i = 0; i < delay; i++) play(i % 2 == 0);
    play_to(TRACK, 200, reached);
    arrival_armed = 1'b1;
    arrival_position = -2000;
    verdict_position = -2000;
    locked = 1'b0;
    for (int i = 0; i < 160; i++) begin
      play_settled(LOCK_PATTERN[LOCK_PATTERN_LENGTH - 1 - i % LOCK_PATTERN_LENGTH]);
      if (lock) locked = 1'b1;
    end
    arrival_armed = 1'b0;
    if (!reached) arrival_position = -2000;
  endtask

  // R24: fmon 1.2 % high with lock-like signs in TRACK. The first passing window's count is placed at
  // each cycle from the monitor window's last cycle to two cycles after its verdict; lock never rises,
  // and freq_fault holds it off after the verdict.
  task automatic case_r24_monitor_verdict();
    bit ok = 1'b1;
    string why = "";
    string figures = "";
    int base, first, last, placed;
    bit locked;

    // placement, with fmon on frequency
    monitor_phase_run(900, 0.0, locked);
    base = 900 - arrival_position;
    $display("r24 monitor verdict: placement run, count at %0d from the monitor window's last cycle, lock %0d",
             arrival_position, locked);
    if (arrival_position < -200 || arrival_position > -40 || !locked) begin
      ok = 1'b0;
      why = " placement";
    end
    first = 1000;
    last = -1000;
    placed = 0;
    for (int shift = 0; shift < 9 && ok; shift++) begin
      monitor_phase_run(base + shift, 0.012, locked);
      figures = {figures, $sformatf(" %0d:%0d", arrival_position, locked)};
      if (arrival_position < first) first = arrival_position;
      if (arrival_position > last) last = arrival_position;
      if (arrival_position >= 0 && arrival_position <= verdict_position) placed++;
      if (locked || !freq_fault || arrival_position < 0 || verdict_position < 1) begin
        ok = 1'b0;
        why = {why, $sformatf(" %0d", shift)};
      end
    end
    $display("r24 monitor verdict: fmon 1.2 %% high, verdict at %0d, first count at (position:lock)%s",
             verdict_position, figures);
    if (placed < 4 || first != 0 || last <= verdict_position) begin
      ok = 1'b0;
      why = {why, $sformatf(" counts at %0d to %0d, %0d up to the verdict", first, last, placed)};
    end
    report("r24_monitor_verdict", ok, why);
  endtask

  // GAIN_TRK values whose gear below TRACK would leave the legal range are refused with STATUS bit 14,
  // and a legal write clears it
  task automatic case_gain_trk_refused();
    bit ok = 1'b1;
    string why = "";
    logic [15:0] status, value;
    logic [15:0] writes [3] = '{16'h0047, 16'h00b0, 16'h0140};
    bench_reset(0.0);
    for (int k = 0; k < 3; k++) begin
      reg_write(ADDR_GAIN_TRK, writes[k]);
      reg_read(ADDR_GAIN_TRK, value);
      reg_read(ADDR_STATUS, status);
      $display("gain_trk refused: write 0x%04h, read 0x%04h, STATUS 0x%04h", writes[k], value, status);
      if (value != 16'h0040 || !status[14] || status[11]) begin
        ok = 1'b0;
        why = {why, $sformatf(" 0x%04h", writes[k])};
      end
    end
    reg_write(ADDR_GAIN_TRK, 16'h00a6);
    reg_read(ADDR_GAIN_TRK, value);
    reg_read(ADDR_STATUS, status);
    $display("gain_trk refused: write 0x00a6, read 0x%04h, STATUS 0x%04h", value, status);
    if (value != 16'h00a6 || status[14]) begin
      ok = 1'b0;
      why = {why, " legal 0x00a6"};
    end
    report("gain_trk_refused", ok, why);
  endtask

  // A new nsel written in LOCK changes nothing until a restart, where the divider select and the
  // targets of the monitor, the lock window and the band search change on one edge
  task automatic case_nsel_at_restart();
    bit ok = 1'b1;
    string why = "";
    bit locked;
    int drops, divider_at, monitor_at, window_at, search_at;
    logic [15:0] control;
    lock_on_band_16(locked);
    reg_write(ADDR_CTRL, 16'h0401);
    reg_read(ADDR_CTRL, control);
    hold_lock(200, drops);
    if (!locked || drops != 0 || nsel != 2'b10 || dut.u_monitor.expected != 13'd2048
        || dut.u_lock_detect.expected != 9'd64 || dut.u_band_search.expected != 9'd128 || control[3:2] != 2'b00) begin
      ok = 1'b0;
      why = " nsel changed before the restart";
    end
    reg_write(ADDR_CTRL, 16'h0411);
    divider_at = -1;
    monitor_at = -1;
    window_at = -1;
    search_at = -1;
    for (int i = 0; i < 20; i++) begin
      @(negedge clk_ref);
      #1;
      if (divider_at < 0 && nsel == 2'b00) divider_at = i;
      if (monitor_at < 0 && dut.u_monitor.expected == 13'd1536) monitor_at = i;
      if (window_at < 0 && dut.u_lock_detect.expected == 9'd48) window_at = i;
      if (search_at < 0 && dut.u_band_search.expected == 9'd96) search_at = i;
    end
    $display("nsel at restart: written in LOCK, held for 200 cycles with %0d drops; after the restart divider, monitor, lock window and band search at edge %0d, %0d, %0d and %0d",
             drops, divider_at, monitor_at, window_at, search_at);
    if (divider_at < 0 || monitor_at != divider_at || window_at != divider_at || search_at != divider_at) begin
      ok = 1'b0;
      why = {why, " targets apart"};
    end
    report("nsel_at_restart", ok, why);
  endtask

  // Longest chain of consecutive runs of one in a sign record, earliest first. The first and last runs
  // are cut by the ends of the record, so they never count as runs of one.
  function automatic int longest_chain(input bit signs[$]);
    int lengths[$];
    int length, chain, longest;
    if (signs.size() == 0) return 0;
    length = 1;
    for (int i = 1; i < signs.size(); i++) begin
      if (signs[i] != signs[i - 1]) begin
        lengths.push_back(length);
        length = 1;
      end else
        length++;
    end
    chain = 0;
    longest = 0;
    for (int i = 1; i < lengths.size(); i++) begin
      chain = lengths[i] == 1 ? chain + 1 : 0;
      if (chain > longest) longest = chain;
    end
    return longest;
  endfunction

  function automatic bit chain_of(input string text, input int expected);
    bit signs[$];
    for (int i = 0; i < text.len(); i++) signs.push_back(text[i] == "1");
    return longest_chain(signs) == expected;
  endfunction

  // Sign statistics of the closed loop in TRACK and LOCK over 32 sub-LSB positions of the target, at
  // the smallest and largest fine gain of the bench, noiseless and with timing noise on the sample.
  task automatic case_ones_stats();
    localparam int POSITIONS = 32;
    localparam int RECORD = 6000;
    real gains [2] = '{5.0, 10.0};
    real noises [3] = '{0.0, 2.0, 4.2};
    int worst_all = 0;
    int worst_half_all = 0;
    bit signs[$];
    bit ok;

    // counter on known records
    ok = chain_of("", 0) && chain_of("0000", 0) && chain_of("00100", 1) && chain_of("0011010011", 2)
         && chain_of("1100101100", 2) && chain_of("01010101", 6) && chain_of("0010100110101011", 5)
         && chain_of("1101010110010100", 5) && chain_of("0101100", 2);
    if (!ok) $display("ones stats: chain counter wrong on a known record");

    // noise generator: zero mean and unit variance
    begin
      real sum = 0.0;
      real squares = 0.0;
      real mean, sigma;
      for (int i = 0; i < 20000; i++) begin
        real draw;
        draw = model.gaussian();
        sum += draw;
        squares += draw * draw;
      end
      mean = sum / 20000.0;
      sigma = $sqrt(squares / 20000.0 - mean * mean);
      $display("ones stats: noise generator mean %.3f, sigma %.3f over 20000 draws", mean, sigma);
      if (mean > 0.05 || mean < -0.05 || sigma < 0.95 || sigma > 1.05) ok = 1'b0;
    end

    // the same noise whatever ran before
    model.reseed();
    for (int n = 0; n < 3; n++) begin
      int worst = 0;
      int worst_half = 0;
      int cycles = 0;
      int chains [13];
      real worst_target = 0.0;
      real worst_gain = 0.0;
      string counts = "";
      foreach (chains[l]) chains[l] = 0;
      for (int g = 0; g < 2; g++) begin
        for (int k = 0; k < POSITIONS; k++) begin
          int track_at, lock_at, chain, tracked, locked;
          bench_reset(300.0);
          model.lsb_ps = gains[g];
          model.sample_noise_ps = noises[n];
          model.target_band = 16.0;
          model.target_fine = 120.0 + real'(k) / real'(POSITIONS);
          start_preset(5'd16, 8'd120);
          pattern_mode = 1'b0;
          signs.delete();
          track_at = -1;
          lock_at = -1;
          tracked = 0;
          locked = 0;
          for (int i = 0; i < 8000 && tracked < RECORD; i++) begin
            @(negedge clk_ref);
            #1;
            if (track_at < 0 && dut.state == TRACK) track_at = i;
            if (lock_at < 0 && dut.state == LOCK) lock_at = i;
            if (dut.state == TRACK || dut.state == LOCK) begin
              signs.push_back(dut.sign_sampled);
              tracked++;
              if (lock) locked++;
            end
          end
          chain = longest_chain(signs);
          cycles += tracked;

          // chains in the record, each counted at its full length
          begin
            int run, length;
            run = 0;
            length = 1;
            for (int i = 1; i < signs.size(); i++) begin
              if (signs[i] != signs[i - 1]) begin
                if (length == 1 && i > length) run++;
                else begin
                  if (run > 0) chains[run > 12 ? 12 : run]++;
                  run = 0;
                end
                length = 1;
              end else
                length++;
            end
          end

          $display("ones stats: noise %.1f ps, %.2f ps per LSB, target %.4f, TRACK at %0d, LOCK at %0d, %0d of %0d signs in LOCK, longest chain %0d",
                   noises[n], gains[g], model.target_fine, track_at, lock_at, locked, tracked, chain);
          if (tracked < RECORD) ok = 1'b0;
          if (chain > worst) begin
            worst = chain;
            worst_target = model.target_fine;
            worst_gain = gains[g];
          end
          if (k == POSITIONS / 2 && chain > worst_half) worst_half = chain;
        end
      end
      for (int l = 1; l <= 12; l++) counts = {counts, $sformatf(" %0d", chains[l])};
      $display("ones stats: noise %.1f ps, longest chain %0d (target %.4f, %.2f ps per LSB), %0d at x.5, chains of 1 to 12 or more in %0d signs:%s",
               noises[n], worst, worst_target, worst_gain, worst_half, cycles, counts);
      if (worst > worst_all) worst_all = worst;
      if (worst_half > worst_half_all) worst_half_all = worst_half;
    end
    model.lsb_ps = 9.0;
    model.sample_noise_ps = 0.0;

    // false point: alternating signs over one lock window
    signs.delete();
    for (int i = 0; i < 32; i++) signs.push_back(i % 2 == 0);
    $display("ones_chain_worst = %0d", worst_all);
    $display("ones_chain_half_lsb = %0d", worst_half_all);
    $display("ones_chain_false_point_window = %0d", longest_chain(signs));
    $display("lock_ones_limit = %0d", dut.LOCK_ONES_LIMIT);
    report("ones_stats", ok, "chain counter, noise generator or record length");
  endtask

  // signs of the closed loop in lock, for recording patterns
  task automatic case_record_pattern();
    int track_at, lock_at;
    string bits = "";
    real target;
    if (!$value$plusargs("target=%f", target)) target = 120.479;
    bench_reset(300.0);
    model.target_band = 16.0;
    model.target_fine = target;
    start_preset(5'd16, 8'd120);
    loop_to_lock(4000, track_at, lock_at);
    repeat (1500) @(posedge clk_ref);
    for (int i = 0; i < 256; i++) begin
      @(negedge clk_ref);
      bits = {bits, pd_sign ? "1" : "0"};
    end
    $display("signs at %.3f: %s", target, bits);
  endtask

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name)) name = "all";

    // start clear of the clock's first edge, which simulators order differently at time 0
    #1;

    if (name == "r1_cold_start" || name == "all") case_r1_cold_start();
    if (name == "r1_gear_rule" || name == "all") case_r1_gear_rule();
    if (name == "r1_capture_range" || name == "all") case_r1_capture_range();
    if (name == "r2_track_gains" || name == "all") case_r2_track_gains();
    if (name == "r3_bracketing" || name == "all") case_r3_bracketing();
    if (name == "r3_tie_sweep" || name == "all") case_r3_tie_sweep();
    if (name == "r4_false_point" || name == "all") case_r4_false_point();
    if (name == "r4_true_lock" || name == "all") case_r4_true_lock();
    if (name == "r4_half_lsb" || name == "all") case_r4_half_lsb();
    if (name == "r4_loss" || name == "all") case_r4_loss();
    if (name == "r5_relock_rule" || name == "all") case_r5_relock_rule();
    if (name == "r5_relock_loop" || name == "all") case_r5_relock_loop();
    if (name == "r5_relock_clamp" || name == "all") case_r5_relock_clamp();
    if (name == "preset_path" || name == "all") case_preset_path();
    if (name == "fail_rail" || name == "all") case_fail_rail();
    if (name == "fail_out_of_range" || name == "all") case_fail_out_of_range();
    if (name == "restart_nsel" || name == "all") case_restart_nsel();
    if (name == "r11_preset_lock" || name == "all") case_r11_preset_lock();
    if (name == "r11_acquire_timeout" || name == "all") case_r11_acquire_timeout();
    if (name == "r12_settle_count" || name == "all") case_r12_settle_count();
    if (name == "r15_lock_count" || name == "all") case_r15_lock_count();
    if (name == "r15_band_off" || name == "all") case_r15_band_off();
    if (name == "r16_recentre" || name == "all") case_r16_recentre();
    if (name == "r16_relock_outer_band" || name == "all") case_r16_relock_outer_band();
    if (name == "r18_track_drift" || name == "all") case_r18_track_drift();
    if (name == "band_search" || name == "all") case_band_search();
    if (name == "s1_stuck_fine" || name == "all") case_s1_stuck_fine();
    if (name == "s2_ref_stop" || name == "all") case_s2_ref_stop();
    if (name == "s3_relock_held_ends" || name == "all") case_s3_relock_held_ends();
    if (name == "r17_ref_gap" || name == "all") case_r17_ref_gap();
    if (name == "r15_ref_search" || name == "all") case_r15_ref_search();
    if (name == "illegal_writes" || name == "all") case_illegal_writes();
    if (name == "ones_stats" || name == "all") case_ones_stats();
    if (name == "r19_recentre_bound" || name == "all") case_r19_recentre_bound();
    if (name == "r20_ref_gap_lock" || name == "all") case_r20_ref_gap_lock();
    if (name == "r21_window_run" || name == "all") case_r21_window_run();
    if (name == "r22_dropout_track" || name == "all") case_r22_dropout_track();
    if (name == "r22_dropout_track_entry" || name == "all") case_r22_dropout_track_entry();
    if (name == "r33_dropout_acquire" || name == "all") case_r33_dropout_acquire();
    if (name == "r32_relock_held_near_ends" || name == "all") case_r32_relock_held_near_ends();
    if (name == "r37_relock_rule" || name == "all") case_r37_relock_rule();
    if (name == "r37_step_relock" || name == "all") case_r37_step_relock();
    if (name == "r37_step_large" || name == "all") case_r37_step_large();
    if (name == "r23_fmon_stop" || name == "all") case_r23_fmon_stop();
    if (name == "r24_monitor_verdict" || name == "all") case_r24_monitor_verdict();
    if (name == "gain_trk_refused" || name == "all") case_gain_trk_refused();
    if (name == "nsel_at_restart" || name == "all") case_nsel_at_restart();
    if (name == "record_pattern") case_record_pattern();
    if (name == "relock_sweep") case_relock_sweep();

    if (step_runs > 0) begin
      $display("step_relock_worst_cycles = %0d", step_relock_worst);
      $display("step_band_searches = %0d", step_band_searches);
    end
    $display("cases = %0d", cases);
    $display("lock_glitches = %0d", lock_glitches);
    $display("failures = %0d", failures);
    $display("cal_fail_cases = %0d", cal_fail_cases);
    $finish;
  end

endmodule

// Reset test: counts output bits that are unknown during and after reset
`timescale 1ns / 1ps

module reset_tb;

  logic        clk_ref   = 1'b0;
  logic        rst_n     = 1'b1;
  logic        pd_sign   = 1'b0;
  logic        clk_mon   = 1'b0;
  logic [2:0]  reg_addr  = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we    = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [1:0]  nsel;
  logic        bias_en;
  logic        lock;
  logic        freq_fault;
  logic        cal_fail;
  logic        ref_lost;

  int unknown_outputs = 0;
  int checks = 0;

  // fmon at 100 MHz once started, out of step with the reference
  bit mon_running = 1'b0;
  always #5.017 if (mon_running) clk_mon = !clk_mon;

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

  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // every output, and the read data at every address
  localparam int OUTPUT_BITS = 5 + 8 + 2 + 5 + 8 * 16;

  task automatic count_unknowns(input string when);
    int found;
    found = unknown_bits({59'd0, band}, 5) + unknown_bits({56'd0, fine}, 8) + unknown_bits({62'd0, nsel}, 2)
          + unknown_bits({59'd0, bias_en, lock, freq_fault, cal_fail, ref_lost}, 5);
    for (int addr = 0; addr < 8; addr++) begin
      reg_addr = addr[2:0];
      #0.1;
      found += unknown_bits({48'd0, reg_rdata}, 16);
    end
    reg_addr = 3'd0;
    checks++;
    if (found != 0) $display("unknown output bits %s: %0d", when, found);
    unknown_outputs += found;
  endtask

  // one reference cycle with the signs in runs of two
  int sign_count = 0;
  task automatic cycle();
    #10 clk_ref = 1'b1;
    #3 pd_sign = sign_count % 4 < 2;
    sign_count++;
    #7 clk_ref = 1'b0;
  endtask

  // a register write taken on the next rising edge
  task automatic reg_write(input logic [2:0] addr, input logic [15:0] data);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    cycle();
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
  endtask

  task automatic run_until(input logic [2:0] state, input int limit, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      cycle();
      reached = dut.state == state;
    end
  endtask

  // until the monitor judges a window
  task automatic run_until_window(input int limit, output bit reached);
    logic toggle;
    toggle = dut.window_toggle;
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      cycle();
      reached = dut.window_toggle != toggle;
    end
  endtask

  // fmon cycles with the reference stopped low
  task automatic mon_wait(input int count);
    repeat (count) @(posedge clk_mon);
  endtask

  bit         locked, judged, judged_again, mon_valid, flagged, lost;
  logic [6:0] refused;

  initial begin
    // reset asserted before the first clock edge
    #1 rst_n = 1'b0;
    #1 count_unknowns("in reset before any clock");

    repeat (4) begin
      #10 clk_ref = 1'b1;
      #10 clk_ref = 1'b0;
    end
    count_unknowns("in reset with the reference running");

    mon_running = 1'b1;
    repeat (4) begin
      #10 clk_ref = 1'b1;
      #10 clk_ref = 1'b0;
    end
    count_unknowns("in reset with both clocks running");

    rst_n = 1'b1;
    repeat (8) begin
      #10 clk_ref = 1'b1;
      #10 clk_ref = 1'b0;
    end
    count_unknowns("after release");

    // a cold start with signs in runs of two, 32 cycles of BIAS_SETTLE, through the band search,
    // ACQUIRE, TRACK and LOCK to a judged monitor window
    reg_write(3'd0, 16'h0409);
    run_until(3'd5, 2000, locked);
    count_unknowns("in LOCK");
    run_until_window(1200, judged);
    count_unknowns("after a monitor window");
    reg_addr = 3'd5;
    #0.1 mon_valid = reg_rdata[12];
    $display("after the cold start: state %0d, lock %0d, MON_COUNT 0x%04h", dut.state, lock, reg_rdata);

    // a threshold of one edge flags the next window, and the fault relocks
    reg_write(3'd6, 16'h0001);
    run_until_window(1200, judged_again);
    flagged = freq_fault;
    count_unknowns("with freq_fault set");

    // refused writes set STATUS bits 8 and 10 to 14
    reg_write(3'd0, 16'h0009);
    reg_write(3'd0, 16'h040d);
    reg_write(3'd1, 16'h57b8);
    reg_write(3'd3, 16'h80fa);
    reg_write(3'd6, 16'h0100);
    reg_write(3'd2, 16'h0047);
    reg_addr = 3'd7;
    #0.1 refused = reg_rdata[14:8];
    count_unknowns("after refused writes");

    // reference stopped until ref_lost, then back
    mon_wait(60);
    lost = ref_lost;
    count_unknowns("with the reference stopped");
    repeat (40) cycle();
    count_unknowns("after the reference returned");

    // restart
    reg_write(3'd0, 16'h0419);
    repeat (40) cycle();
    count_unknowns("after a restart");

    $display("reached LOCK %0d, monitor window %0d with valid count %0d, freq_fault %0d, refused bits 0x%02h, ref_lost %0d",
             locked, judged, mon_valid, flagged, refused, lost);
    if (!locked || !judged || !mon_valid || !judged_again || !flagged || refused != 7'b1111101 || !lost) begin
      // a sequence that did not reach every state has not checked every output, so no figure
      $display("FAIL reset: the sequence did not reach every state, %0d checks of %0d output bits", checks,
               OUTPUT_BITS);
    end else begin
      $display("%s reset: %0d checks of %0d output bits", unknown_outputs == 0 ? "PASS" : "FAIL", checks,
               OUTPUT_BITS);
      $display("unknown_outputs = %0d", unknown_outputs);
    end
    $finish;
  end

endmodule

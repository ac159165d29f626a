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
  task automatic count_unknowns(input string when);
    int found;
    found = unknown_bits({51'd0, band, fine}, 13) + unknown_bits({62'd0, nsel}, 2)
          + unknown_bits({58'd0, bias_en, lock, freq_fault, cal_fail, ref_lost, 1'b0}, 6);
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

    // a cold start with signs in runs of two, through TRACK and its lock windows, 32 cycles of
    // BIAS_SETTLE
    reg_addr  = 3'd0;
    reg_wdata = 16'h0409;
    reg_we    = 1'b1;
    #10 clk_ref = 1'b1;
    #10 clk_ref = 1'b0;
    reg_we = 1'b0;
    for (int i = 0; i < 300; i++) begin
      #10 clk_ref = 1'b1;
      #3 pd_sign = i % 4 < 2;
      #7 clk_ref = 1'b0;
    end
    count_unknowns("after 300 cycles of a cold start");
    reg_addr = 3'd5;
    #0.1 $display("after the cold start: state %0d, MON_COUNT %0d", dut.state, reg_rdata);
    reg_addr = 3'd0;

    $display("%s reset: %0d checks", unknown_outputs == 0 ? "PASS" : "FAIL", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

// hasten_ctrl for the transistor run that starts in lock. Until din[27] rises, the logic runs on the
// fast reference and fmon of din[25] and din[26], with the register writes of the loop deck and a
// lock-like sign pattern, and reaches LOCK from the preset codes while the analog top sees the codes
// and bias_en it will get in LOCK. From then on it runs on the deck's reference and fmon, and din[24]
// closes the loop on the detector's sign; until then the sign pattern goes on.
module hasten_ctrl_cosim_locked #(
  parameter int CODES = 0,
  parameter int CTRL  = 0
) (
  input  logic [27:0] din,
  output logic [53:0] dout
);

  logic [53:0] live;
  logic [53:0] held;
  logic        handed;
  logic [8:0]  fast_cycle = 9'd0;
  logic        fast_rst_n = 1'b0;
  logic        fast_we = 1'b0;
  logic [2:0]  fast_addr = 3'd0;
  logic [15:0] fast_wdata = 16'd0;
  logic [1:0]  pattern = 2'd1;

  logic clk_ref;
  logic clk_mon;
  logic pd_sign;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  assign handed = din[27];

  // reset and register writes as the loop deck makes them: reset released on the falling edge of
  // edge 1, CODES and then CTRL each held from one falling edge to the next from edge 3
  always @(negedge din[25]) begin
    if (fast_cycle != 9'h1ff)
      fast_cycle <= fast_cycle + 9'd1;
    fast_rst_n <= fast_cycle >= 9'd1;
    fast_we    <= fast_cycle == 9'd3 || fast_cycle == 9'd4;
    fast_addr  <= fast_cycle == 9'd3 ? 3'd4 : 3'd0;
    fast_wdata <= fast_cycle == 9'd3 ? CODES[15:0] : CTRL[15:0];
  end

  // runs of two signs, as in a bang-bang limit cycle; from this start the gear shifts of the ladder
  // leave the integrator on the preset fine code
  always @(negedge clk_ref)
    pattern <= pattern + 2'd1;

  assign clk_ref = handed ? din[0] : din[25];
  assign clk_mon = handed ? din[3] : din[26];
  assign pd_sign = handed && din[24] ? din[2] : pattern[1];

  hasten_ctrl u_ctrl (
    .clk_ref    (clk_ref),
    .rst_n      (handed ? 1'b1 : fast_rst_n),
    .pd_sign    (pd_sign),
    .clk_mon    (clk_mon),
    .reg_we     (handed ? 1'b0 : fast_we),
    .reg_addr   (handed ? 3'd0 : fast_addr),
    .reg_wdata  (handed ? 16'd0 : fast_wdata),
    .reg_rdata  (reg_rdata),
    .band       (live[4:0]),
    .fine       (live[12:5]),
    .nsel       (live[14:13]),
    .bias_en    (live[15]),
    .lock       (live[16]),
    .freq_fault (live[17]),
    .cal_fail   (live[18]),
    .ref_lost   (live[19])
  );

  assign live[22:20] = u_ctrl.state;
  assign live[38:23] = u_ctrl.integrator;
  assign live[39]    = u_ctrl.sign_sampled;
  assign live[51:40] = u_ctrl.mon_count;
  assign live[52]    = u_ctrl.mon_valid;
  assign live[53]    = u_ctrl.window_toggle;

  // what the analog top sees before the handover: the preset codes, the divider setting, the bias on
  // and LOCK
  assign held = {14'd0, 1'b0, CODES[12:5], 8'd0, 3'd5, 3'd0, 1'b1, 1'b1, CTRL[3:2], CODES[12:0]};

  assign dout = handed ? live : held;

endmodule

// hasten_ctrl for d_cosim: vlnggen reorders ports, so the logic is seen through one input and one output vector.
module hasten_ctrl_cosim (
  input  logic [23:0] din,
  output logic [53:0] dout
);

  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  hasten_ctrl u_ctrl (
    .clk_ref    (din[0]),
    .rst_n      (din[1]),
    .pd_sign    (din[2]),
    .clk_mon    (din[3]),
    .reg_we     (din[4]),
    .reg_addr   (din[7:5]),
    .reg_wdata  (din[23:8]),
    .reg_rdata  (reg_rdata),
    .band       (dout[4:0]),
    .fine       (dout[12:5]),
    .nsel       (dout[14:13]),
    .bias_en    (dout[15]),
    .lock       (dout[16]),
    .freq_fault (dout[17]),
    .cal_fail   (dout[18]),
    .ref_lost   (dout[19])
  );

  // loop state for recording
  assign dout[22:20] = u_ctrl.state;
  assign dout[38:23] = u_ctrl.integrator;
  assign dout[39]    = u_ctrl.sign_sampled;

  // frequency monitor, for the model's monitor rows
  assign dout[51:40] = u_ctrl.mon_count;
  assign dout[52]    = u_ctrl.mon_valid;
  assign dout[53]    = u_ctrl.window_toggle;

endmodule

// Run statistics of the detector sign, sampled on the falling reference edge.
// Every sample is compared with the previous one, so a change ends the current run and its length is
// known at that edge. The events are given for both values of the sign from registered state, because
// the loop filter acts on the same sample without a further cycle of latency and the sign arrives late.
module hasten_sign_runs #(
  parameter int GEAR_ONES_LIMIT = 4,
  parameter int LOCK_ONES_LIMIT = 16
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            pd_sign,
  output logic            sign_q,
  output logic [1:0]      change,
  output logic [1:0]      long_end,
  output logic [1:0]      ones_gear,
  output logic [1:0]      ones_lock,
  output logic [1:0][5:0] run_length
);

  logic [5:0] run_q;
  logic [4:0] ones_q;
  logic [1:0] one_end;

  always_comb begin
    for (int s = 0; s < 2; s++) begin
      change[s]     = s[0] != sign_q;
      long_end[s]   = change[s] && run_q >= 6'd2;
      one_end[s]    = change[s] && run_q == 6'd1;
      ones_gear[s]  = one_end[s] && 32'(ones_q) >= GEAR_ONES_LIMIT - 1;
      ones_lock[s]  = one_end[s] && 32'(ones_q) >= LOCK_ONES_LIMIT - 1;
      run_length[s] = change[s] ? 6'd1 : (run_q == 6'd63 ? run_q : run_q + 6'd1);
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sign_q <= 1'b0;
      run_q  <= 6'd0;
      ones_q <= 5'd0;
    end else begin
      sign_q <= pd_sign;
      run_q  <= run_length[pd_sign];
      if (one_end[pd_sign])
        ones_q <= ones_q == 5'd31 ? ones_q : ones_q + 5'd1;
      else if (change[pd_sign])
        ones_q <= 5'd0;
    end
  end

endmodule

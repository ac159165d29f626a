// Run statistics of the detector sign, sampled on the falling reference edge.
// Every sample is compared with the previous one, so a change ends the current run and its length is
// known at that edge. The events are combinational from pd_sign, because the loop filter acts on the
// same sample without a further cycle of latency.
module hasten_sign_runs #(
  parameter int GEAR_ONES_LIMIT = 4,
  parameter int LOCK_ONES_LIMIT = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd_sign,
  output logic       sign_q,
  output logic       change,
  output logic       long_end,
  output logic       ones_gear,
  output logic       ones_lock,
  output logic [5:0] run_length
);

  logic [5:0] run_q;
  logic [4:0] ones_q;
  logic       one_end;

  assign change     = pd_sign != sign_q;
  assign long_end   = change && run_q >= 6'd2;
  assign one_end    = change && run_q == 6'd1;
  assign ones_gear  = one_end && 32'(ones_q) >= GEAR_ONES_LIMIT - 1;
  assign ones_lock  = one_end && 32'(ones_q) >= LOCK_ONES_LIMIT - 1;
  assign run_length = change ? 6'd1 : (run_q == 6'd63 ? run_q : run_q + 6'd1);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sign_q <= 1'b0;
      run_q  <= 6'd0;
      ones_q <= 5'd0;
    end else begin
      sign_q <= pd_sign;
      run_q  <= run_length;
      if (one_end)
        ones_q <= ones_q == 5'd31 ? ones_q : ones_q + 5'd1;
      else if (change)
        ones_q <= 5'd0;
    end
  end

endmodule

// Lock and loss-of-lock detection from the sign statistics, on the falling reference edge.
// In TRACK the samples are cut into windows of GEAR's length, and a window with enough sign changes,
// no run of RUN_LIMIT equal signs and no four runs of one in a row reports lock. In TRACK and LOCK a
// run of twice GEAR[15:12] equal signs reports loss, and 0 there turns the loss check off.
module hasten_lock_detect #(
  parameter int RUN_LIMIT = 12
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       window_active,
  input  logic       tracking,
  input  logic       change,
  input  logic       ones_limit,
  input  logic [5:0] run_length,
  input  logic [4:0] window_last,
  input  logic [3:0] least_changes,
  input  logic [3:0] loss_half_run,
  output logic       lock_found,
  output logic       loss
);

  logic [4:0] count;
  logic [5:0] changes;
  logic       spoiled;
  logic [5:0] changes_next;
  logic       spoiled_next;
  logic [5:0] loss_run;

  assign changes_next = changes + {5'd0, change};
  assign spoiled_next = spoiled || ones_limit || 32'(run_length) >= RUN_LIMIT;
  assign lock_found   = window_active && count == window_last
                        && changes_next >= {2'b00, least_changes} && !spoiled_next;

  assign loss_run = {1'b0, loss_half_run, 1'b0};
  assign loss     = tracking && loss_half_run != 4'd0 && run_length >= loss_run;

  // window
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= 5'd0;
      changes <= 6'd0;
      spoiled <= 1'b0;
    end else if (!window_active || count == window_last) begin
      count   <= 5'd0;
      changes <= 6'd0;
      spoiled <= 1'b0;
    end else begin
      count   <= count + 5'd1;
      changes <= changes_next;
      spoiled <= spoiled_next;
    end
  end

endmodule

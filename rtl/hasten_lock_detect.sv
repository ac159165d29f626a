// Lock and loss-of-lock detection, on the falling reference edge.
// In TRACK the samples are cut into windows of GEAR's length, each followed by a wait for the fmon
// count of the same window from the clk_mon domain. A window with enough sign changes, no run of
// RUN_LIMIT equal signs, no long chain of runs of one and a count within one edge of 4N reports lock
// when its count arrives. The sign rules keep running through the wait, so a run that goes on past the
// window's end still refuses it. A passing count waits for a monitor verdict that is in flight, and
// lock is reported on the verdict's edge unless the verdict is outside. In TRACK and LOCK a run of
// twice GEAR[15:12] equal signs reports loss.
module hasten_lock_detect #(
  parameter int RUN_LIMIT = 12,
  parameter int WAIT_LAST = 15
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       window_active,
  input  logic       tracking,

  // sign runs for both values of the sign, and the sign that selects between them
  input  logic            pd_sign,
  input  logic [1:0]      change_by_sign,
  input  logic [1:0]      ones_limit_by_sign,
  input  logic [1:0][5:0] run_length_by_sign,

  input  logic [4:0] window_last,
  input  logic [3:0] least_changes,
  input  logic [3:0] loss_half_run,
  input  logic [1:0] nsel,

  // monitor verdict in flight or outside on this edge
  input  logic       monitor_hold,

  // fmon count from the clk_mon domain
  input  logic [7:0] count_held,
  input  logic       done_toggle,
  output logic       window_level,
  output logic [7:0] lock_count,

  // for both values of the sign
  output logic [1:0] lock_found,
  output logic [1:0] loss,
  output logic [1:0] long_run
);

  logic [4:0] count;
  logic [5:0] changes;
  logic       spoiled;
  logic [5:0] changes_next;
  logic       spoiled_next;
  logic [5:0] loss_run;
  logic       waiting;
  logic [3:0] wait_count;
  logic       signs_passed;
  logic [1:0] done_sync;
  logic       done_seen;
  logic       arrived;
  logic [8:0] expected;
  logic       count_ok;
  logic       count_passed;
  logic [1:0] live_clean;
  logic       counted;
  logic [1:0] lock_ready;
  logic       change;
  logic       ones_limit;
  logic [5:0] run_length;

  assign change     = change_by_sign[pd_sign];
  assign ones_limit = ones_limit_by_sign[pd_sign];
  assign run_length = run_length_by_sign[pd_sign];

  assign changes_next = changes + {5'd0, change};
  assign spoiled_next = spoiled || ones_limit || 32'(run_length) >= RUN_LIMIT;

  assign loss_run = {1'b0, loss_half_run, 1'b0};

  // The done toggle crosses through two flops. The held count it qualifies has been still for at
  // least a reference cycle when it is read, so the count itself needs no synchroniser.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_sync <= 2'b00;
      done_seen <= 1'b0;
    end else begin
      done_sync <= {done_sync[0], done_toggle};
      done_seen <= done_sync[1];
    end
  end

  assign arrived = done_sync[1] != done_seen;

  // 4N edges of fmon (the DCO divided by 8) in 32 reference cycles; nsel = 11 has no N and never locks
  always_comb begin
    case (nsel)
      2'b00:   expected = 9'd48;
      2'b01:   expected = 9'd56;
      2'b10:   expected = 9'd64;
      default: expected = 9'd0;
    endcase
  end

  assign count_ok   = expected != 9'd0 && {1'b0, count_held} + 9'd1 >= expected
                      && {1'b0, count_held} <= expected + 9'd1;
  assign counted = arrived ? count_ok : count_passed;

  always_comb begin
    for (int s = 0; s < 2; s++) begin
      long_run[s]   = loss_half_run != 4'd0 && run_length_by_sign[s] >= loss_run;
      loss[s]       = tracking && long_run[s];
      live_clean[s] = !ones_limit_by_sign[s] && 32'(run_length_by_sign[s]) < RUN_LIMIT;
      lock_ready[s] = window_active && waiting && (arrived || count_passed) && counted && signs_passed
                      && live_clean[s];
      lock_found[s] = lock_ready[s] && !monitor_hold;
    end
  end

  // window, then the wait for its count; a count that never arrives gives up after WAIT_LAST cycles
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_level <= 1'b0;
      count        <= 5'd0;
      changes      <= 6'd0;
      spoiled      <= 1'b0;
      waiting      <= 1'b0;
      wait_count   <= 4'd0;
      signs_passed <= 1'b0;
      count_passed <= 1'b0;
    end else if (!window_active) begin
      window_level <= 1'b0;
      count        <= 5'd0;
      changes      <= 6'd0;
      spoiled      <= 1'b0;
      waiting      <= 1'b0;
      wait_count   <= 4'd0;
      signs_passed <= 1'b0;
      count_passed <= 1'b0;
    end else if (waiting) begin
      wait_count <= wait_count + 4'd1;
      if (!live_clean[pd_sign])
        signs_passed <= 1'b0;
      if (arrived)
        count_passed <= count_ok;

      // held only while a passing window waits for the monitor
      if (lock_found[pd_sign] || ((arrived || count_passed) && !lock_ready[pd_sign])
          || 32'(wait_count) >= WAIT_LAST) begin
        waiting      <= 1'b0;
        count_passed <= 1'b0;
        window_level <= !lock_found[pd_sign];
      end
    end else if (!window_level) begin
      window_level <= 1'b1;
    end else if (count == window_last) begin
      window_level <= 1'b0;
      waiting      <= 1'b1;
      wait_count   <= 4'd0;
      signs_passed <= changes_next >= {2'b00, least_changes} && !spoiled_next;
      count        <= 5'd0;
      changes      <= 6'd0;
      spoiled      <= 1'b0;
    end else begin
      count   <= count + 5'd1;
      changes <= changes_next;
      spoiled <= spoiled_next;
    end
  end

  // last count of a whole window, for MON_COUNT
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      lock_count <= 8'd0;
    else if (waiting && arrived)
      lock_count <= count_held;
  end

endmodule

// Frequency monitor on the falling reference edge. Windows of 1024 cycles run back to back through
// ACQUIRE, TRACK and LOCK, and the fmon count of each comes back from hasten_mon_count. A window cut
// short by leaving those states, or one during which the watchdog saw a reference gap, is discarded.
// A kept window sets freq_fault when its count differs from 128N by more than the threshold, and
// clears it otherwise. lock_hold is high from a window's last cycle until its verdict, and on the edge
// of a verdict outside, so that the lock detector never enters LOCK a few cycles before a fault.
module hasten_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        clear,
  input  logic [1:0]  nsel,
  input  logic [7:0]  threshold,

  // fmon count from the clk_mon domain
  input  logic [11:0] count_held,
  input  logic        gap_held,
  input  logic        done_toggle,
  output logic        window_level,

  output logic        freq_fault,
  output logic        lock_hold,
  output logic        fault_event,
  output logic [11:0] last_count,
  output logic        last_valid,
  output logic        window_toggle
);

  localparam logic [9:0] WINDOW_LAST = 10'd1023;
  localparam logic [3:0] RETURN_LAST = 4'd15;

  logic [9:0]  window_count;
  logic        waiting;
  logic [3:0]  return_count;
  logic [1:0]  done_sync;
  logic        done_seen;
  logic        arrived;
  logic        judged;
  logic [11:0] judged_count;
  logic        judged_valid;
  logic [12:0] expected;
  logic [12:0] limit;
  logic [12:0] difference;
  logic        outside;

  // 128N edges, and 1.25N when the threshold is 0
  always_comb begin
    case (nsel)
      2'b00:   begin expected = 13'd1536; limit = 13'd15; end
      2'b01:   begin expected = 13'd1792; limit = 13'd17; end
      default: begin expected = 13'd2048; limit = 13'd20; end
    endcase
    if (threshold != 8'd0)
      limit = {5'd0, threshold};
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_sync <= 2'b00;
      done_seen <= 1'b0;
    end else begin
      done_sync <= {done_sync[0], done_toggle};
      done_seen <= done_sync[1];
    end
  end

  // The held count and gap flag have been still for a reference cycle when the toggle is seen.
  // A count that never comes back is taken as zero edges, so a stopped fmon is a fault.
  assign arrived      = done_sync[1] != done_seen;
  assign judged       = waiting && (arrived || return_count == RETURN_LAST);
  assign judged_count = arrived ? count_held : 12'd0;
  assign judged_valid = !(arrived && gap_held);
  assign difference   = {1'b0, judged_count} > expected ? {1'b0, judged_count} - expected
                                                        : expected - {1'b0, judged_count};
  assign outside      = difference > limit;
  assign lock_hold    = run && (window_level && window_count == WINDOW_LAST || waiting && !judged
                                || judged && judged_valid && outside);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_level  <= 1'b0;
      window_count  <= 10'd0;
      waiting       <= 1'b0;
      return_count  <= 4'd0;
      freq_fault    <= 1'b0;
      fault_event   <= 1'b0;
      last_count    <= 12'd0;
      last_valid    <= 1'b0;
      window_toggle <= 1'b0;
    end else begin
      fault_event <= 1'b0;

      if (!run) begin
        window_level <= 1'b0;
        window_count <= 10'd0;
        waiting      <= 1'b0;
      end else if (waiting) begin
        return_count <= return_count + 4'd1;
        if (judged) begin
          waiting       <= 1'b0;
          window_level  <= 1'b1;
          window_count  <= 10'd0;
          last_count    <= judged_count;
          last_valid    <= judged_valid;
          window_toggle <= !window_toggle;
          if (judged_valid) begin
            freq_fault  <= outside;
            fault_event <= outside;
          end
        end
      end else if (!window_level) begin
        window_level <= 1'b1;
        window_count <= 10'd0;
      end else if (window_count == WINDOW_LAST) begin
        window_level <= 1'b0;
        waiting      <= 1'b1;
        return_count <= 4'd0;
      end else begin
        window_count <= window_count + 10'd1;
      end

      if (clear)
        freq_fault <= 1'b0;
    end
  end

endmodule

// Reference watchdog and frequency-monitor counter on clk_mon (fmon, timed at 125 MHz).
// A toggle of clk_ref crosses through two flops, and 32 fmon cycles without a change set ref_lost and
// flip the loss toggle, which carries each loss into the clk_ref domain as one event. ref_lost is held
// until four reference edges have been seen again, so it lasts at least three clk_ref periods after
// the return and the clk_ref side has taken the toggle before lock can be released.
// The monitor window level crosses the same way as the lock window's, and the count is held with a
// flag that says whether the reference paused for more than 4 fmon cycles while it ran.
module hasten_mon_count (
  input  logic        clk_mon,
  input  logic        rst_n,
  input  logic        ref_toggle,
  input  logic        window_level,
  output logic        ref_lost,
  output logic        lost_toggle,
  output logic [11:0] count_held,
  output logic        gap_held,
  output logic        done_toggle
);

  localparam logic [5:0] LOST_LAST = 6'd31;
  localparam logic [5:0] GAP_LAST  = 6'd4;
  localparam logic [2:0] BACK_LAST = 3'd4;

  logic        rst_mon_n;
  logic [1:0]  toggle_sync;
  logic        toggle_last;
  logic        reference_edge;
  logic [5:0]  since_edge;
  logic [2:0]  back_edges;
  logic [1:0]  level_sync;
  logic        level_last;
  logic [11:0] count;
  logic        gap_seen;

  hasten_reset_sync u_reset_sync (
    .clk        (clk_mon),
    .rst_n      (rst_n),
    .rst_sync_n (rst_mon_n)
  );

  assign reference_edge = toggle_sync[1] != toggle_last;

  // watchdog
  always_ff @(posedge clk_mon or negedge rst_mon_n) begin
    if (!rst_mon_n) begin
      toggle_sync <= 2'b00;
      toggle_last <= 1'b0;
      since_edge  <= 6'd0;
      back_edges  <= 3'd0;
      ref_lost    <= 1'b0;
      lost_toggle <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[0], ref_toggle};
      toggle_last <= toggle_sync[1];

      if (reference_edge)
        since_edge <= 6'd0;
      else if (since_edge != 6'd63)
        since_edge <= since_edge + 6'd1;

      // A gap of 32 cycles is a loss, also while an earlier loss is still held, since the clk_ref
      // side may have acted on that one during a return of a few edges.
      if (since_edge == LOST_LAST && !reference_edge) begin
        ref_lost    <= 1'b1;
        lost_toggle <= !lost_toggle;
        back_edges  <= 3'd0;
      end else if (ref_lost && reference_edge) begin
        back_edges <= back_edges + 3'd1;
        if (back_edges + 3'd1 == BACK_LAST)
          ref_lost <= 1'b0;
      end
    end
  end

  // monitor count, saturating
  always_ff @(posedge clk_mon or negedge rst_mon_n) begin
    if (!rst_mon_n) begin
      level_sync  <= 2'b00;
      level_last  <= 1'b0;
      count       <= 12'd0;
      gap_seen    <= 1'b0;
      count_held  <= 12'd0;
      gap_held    <= 1'b0;
      done_toggle <= 1'b0;
    end else begin
      level_sync <= {level_sync[0], window_level};
      level_last <= level_sync[1];

      if (!level_sync[1]) begin
        count    <= 12'd0;
        gap_seen <= 1'b0;
      end else begin
        if (count != 12'hfff)
          count <= count + 12'd1;
        if (since_edge > GAP_LAST)
          gap_seen <= 1'b1;
      end

      if (level_last && !level_sync[1]) begin
        count_held  <= count;
        gap_held    <= gap_seen;
        done_toggle <= !done_toggle;
      end
    end
  end

endmodule

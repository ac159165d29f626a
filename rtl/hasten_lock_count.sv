// fmon edge count over the lock window, on clk_mon (fmon, timed at 125 MHz).
// The window level from the clk_ref domain enters through a two-flop synchroniser, so both of its
// ends see the same latency and the count is off by one edge at most. When the synchronised level
// falls, the count is held and a done toggle flips. The clk_ref side synchronises the toggle and
// reads the held count, which stays still until the next window ends.
module hasten_lock_count (
  input  logic       clk_mon,
  input  logic       rst_n,
  input  logic       window_level,
  output logic [7:0] count_held,
  output logic       done_toggle
);

  logic       rst_mon_n;
  logic [1:0] level_sync;
  logic       level_last;
  logic [7:0] count;

  hasten_reset_sync u_reset_sync (
    .clk        (clk_mon),
    .rst_n      (rst_n),
    .rst_sync_n (rst_mon_n)
  );

  always_ff @(posedge clk_mon or negedge rst_mon_n) begin
    if (!rst_mon_n) begin
      level_sync  <= 2'b00;
      level_last  <= 1'b0;
      count       <= 8'd0;
      count_held  <= 8'd0;
      done_toggle <= 1'b0;
    end else begin
      level_sync <= {level_sync[0], window_level};
      level_last <= level_sync[1];

      // edges while the level is high, saturating
      if (!level_sync[1])
        count <= 8'd0;
      else if (count != 8'd255)
        count <= count + 8'd1;

      // hold at the window's end
      if (level_last && !level_sync[1]) begin
        count_held  <= count;
        done_toggle <= !done_toggle;
      end
    end
  end

endmodule

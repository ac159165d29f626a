// Band search on the falling reference edge, with the fine code held at 128 by the loop filter.
// The band bits are set MSB first, and for each trial band we wait 4 cycles, count fmon edges over a
// 64-cycle window in the clk_mon domain and compare the count with 8N. Too many edges keeps the bit,
// since a higher code is slower. The search ends on whichever of the two bracketing bands counts
// nearer to 8N, which takes a sixth count unless the fifth was exact or the bracket has one band.
module hasten_band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic [1:0] nsel,

  // fmon count from the clk_mon domain
  input  logic [7:0] count_held,
  input  logic       done_toggle,
  output logic       window_level,

  output logic [4:0] band,
  output logic       done,
  output logic       missing
);

  localparam logic [2:0] SETTLE_LAST = 3'd3;
  localparam logic [5:0] WINDOW_LAST = 6'd63;
  localparam logic [3:0] RETURN_LAST = 4'd15;

  localparam logic [1:0] SETTLING  = 2'd0;
  localparam logic [1:0] COUNTING  = 2'd1;
  localparam logic [1:0] RETURNING = 2'd2;
  localparam logic [1:0] FINISHED  = 2'd3;

  logic [1:0] phase;
  logic [2:0] settle_count;
  logic [5:0] window_count;
  logic [3:0] return_count;
  logic [2:0] bit_index;
  logic [4:0] kept;
  logic       final_count;
  logic [8:0] expected;
  logic [8:0] distance;
  logic [8:0] best_distance;
  logic [4:0] best_band;
  logic       too_fast;
  logic [4:0] kept_next;
  logic [1:0] done_sync;
  logic       done_seen;
  logic       arrived;

  // 8N edges in 64 cycles
  always_comb begin
    case (nsel)
      2'b00:   expected = 9'd96;
      2'b01:   expected = 9'd112;
      default: expected = 9'd128;
    endcase
  end

  assign too_fast  = {1'b0, count_held} > expected;
  assign distance  = too_fast ? {1'b0, count_held} - expected : expected - {1'b0, count_held};
  assign kept_next = too_fast ? band : kept;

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

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= SETTLING;
      settle_count  <= 3'd0;
      window_count  <= 6'd0;
      return_count  <= 4'd0;
      bit_index     <= 3'd4;
      kept          <= 5'd0;
      band          <= 5'b10000;
      final_count   <= 1'b0;
      best_distance <= 9'd0;
      best_band     <= 5'd0;
      window_level  <= 1'b0;
      done          <= 1'b0;
      missing       <= 1'b0;
    end else if (!active) begin
      phase         <= SETTLING;
      settle_count  <= 3'd0;
      window_count  <= 6'd0;
      return_count  <= 4'd0;
      bit_index     <= 3'd4;
      kept          <= 5'd0;
      band          <= 5'b10000;
      final_count   <= 1'b0;
      best_distance <= 9'd0;
      best_band     <= 5'd0;
      window_level  <= 1'b0;
      done          <= 1'b0;
      missing       <= 1'b0;
    end else begin
      case (phase)
        SETTLING: begin
          settle_count <= settle_count + 3'd1;
          if (settle_count == SETTLE_LAST) begin
            phase        <= COUNTING;
            window_level <= 1'b1;
            window_count <= 6'd0;
          end
        end

        COUNTING: begin
          window_count <= window_count + 6'd1;
          if (window_count == WINDOW_LAST) begin
            phase        <= RETURNING;
            window_level <= 1'b0;
            return_count <= 4'd0;
          end
        end

        // A count that never comes back means fmon has stopped, and the sequencer gives up.
        RETURNING: begin
          return_count <= return_count + 4'd1;
          if (arrived) begin
            phase        <= SETTLING;
            settle_count <= 3'd0;

            if (final_count) begin
              // nearer of the two bracketing bands
              phase <= FINISHED;
              done  <= 1'b1;
              if (distance > best_distance)
                band <= best_band;
            end else if (bit_index != 3'd0) begin
              kept      <= kept_next;
              bit_index <= bit_index - 3'd1;
              band      <= kept_next | (5'd1 << (bit_index - 3'd1));
            end else if (distance == 9'd0 || (too_fast && band == 5'd31)) begin
              phase <= FINISHED;
              done  <= 1'b1;
            end else begin
              // sixth count on the other side of the bracket
              final_count   <= 1'b1;
              best_distance <= distance;
              best_band     <= band;
              band          <= too_fast ? band + 5'd1 : band - 5'd1;
            end
          end else if (return_count == RETURN_LAST) begin
            missing <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

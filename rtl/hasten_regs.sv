// Register block on the rising reference edge. Reads are combinational from the address, and show the
// live values as sampled on the last rising edge. A write
// with an illegal field changes nothing and sets that register's refused bit in STATUS, which the
// next legal write to the same register clears. The settle count alone is refused on its own, as
// before, so the rest of a CTRL write with a short count still takes effect.
module hasten_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // control
  output logic        enable,
  output logic        preset,
  output logic [1:0]  ctrl_nsel,
  output logic        restart,
  output logic [5:0]  settle_units,
  output logic [15:0] gain_acq,
  output logic [7:0]  gain_trk,
  output logic [15:0] gear,
  output logic [4:0]  codes_band,
  output logic [7:0]  codes_fine,
  output logic [7:0]  mon_thr,

  // live values
  input  logic [4:0]  band,
  input  logic [2:0]  state,
  input  logic        lock,
  input  logic        loss_sticky,
  input  logic        freq_fault,
  input  logic        cal_fail,
  input  logic        ref_lost,
  input  logic        restarted,
  input  logic [7:0]  integer_part,
  input  logic [11:0] mon_count,
  input  logic        mon_valid
);

  localparam logic [2:0] ADDR_CTRL      = 3'd0;
  localparam logic [2:0] ADDR_GAIN_ACQ  = 3'd1;
  localparam logic [2:0] ADDR_GAIN_TRK  = 3'd2;
  localparam logic [2:0] ADDR_GEAR      = 3'd3;
  localparam logic [2:0] ADDR_CODES     = 3'd4;
  localparam logic [2:0] ADDR_MON_COUNT = 3'd5;
  localparam logic [2:0] ADDR_MON_THR   = 3'd6;
  localparam logic [2:0] ADDR_STATUS    = 3'd7;

  // BIAS_SETTLE in units of 8 cycles: 80 cycles (1.6 us) from reset, and never under the 32 cycles
  // that the bias block alone needs
  localparam logic [5:0] SETTLE_RESET = 6'd10;
  localparam logic [5:0] SETTLE_LEAST = 6'd4;

  logic        settle_refused;
  logic        nsel_refused;
  logic        gain_refused;
  logic        track_refused;
  logic        gear_refused;
  logic        thr_refused;
  logic        ctrl_legal;
  logic        gain_acq_legal;
  logic        gain_trk_legal;
  logic        gear_legal;
  logic        thr_legal;

  // Legal fields. Every log2 Kp is at most 7 (Kp 128, half the fine range) and every Ki exponent at
  // most 11 (8 LSB a cycle). The preset Kp may not exceed the cold one, and the preset Ki it implies
  // may not fall below 2^-8. GAIN_TRK's gains must leave room for the gear below them, which a loss in
  // TRACK steps back to. The lock window must stay 32 cycles, because its count is checked
  // against 4N, and a loss run must be longer than the 12 that forbids lock.
  assign ctrl_legal     = reg_wdata[3:2] != 2'b11;
  assign gain_acq_legal = reg_wdata[3:0] <= 4'd7 && reg_wdata[7:4] <= 4'd11 && reg_wdata[11:8] <= 4'd7
                          && reg_wdata[15:12] <= reg_wdata[3:0]
                          && {1'b0, reg_wdata[7:4]} + {1'b0, reg_wdata[15:12]} >= {1'b0, reg_wdata[3:0]};
  assign gain_trk_legal = reg_wdata[15:8] == 8'd0 && reg_wdata[3:0] <= 4'd6 && reg_wdata[7:4] <= 4'd10;
  assign gear_legal     = reg_wdata[2:0] != 3'd0 && reg_wdata[7:3] == 5'd31 && reg_wdata[11:8] != 4'd0
                          && (reg_wdata[15:12] == 4'd0 || reg_wdata[15:12] >= 4'd7);
  assign thr_legal      = reg_wdata[15:8] == 8'd0;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      preset         <= 1'b0;
      ctrl_nsel      <= 2'b10;
      restart        <= 1'b0;
      settle_units   <= SETTLE_RESET;
      settle_refused <= 1'b0;
      gain_acq       <= 16'h57b7;
      gain_trk       <= 8'h40;
      gear           <= {4'd8, 4'd3, 5'd31, 3'd2};
      codes_band     <= 5'd16;
      codes_fine     <= 8'd128;
      mon_thr        <= 8'd0;
      nsel_refused   <= 1'b0;
      gain_refused   <= 1'b0;
      track_refused  <= 1'b0;
      gear_refused   <= 1'b0;
      thr_refused    <= 1'b0;
    end else begin
      // restart lasts one cycle, so the falling-edge sequencer sees it exactly once
      restart <= reg_we && reg_addr == ADDR_CTRL && reg_wdata[4] && ctrl_legal;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: if (!ctrl_legal) begin
            nsel_refused <= 1'b1;
          end else begin
            nsel_refused <= 1'b0;
            enable    <= reg_wdata[0];
            preset    <= reg_wdata[1];
            ctrl_nsel <= reg_wdata[3:2];

            // a settle count that is too short is refused and the old one kept
            if (reg_wdata[13:8] >= SETTLE_LEAST) begin
              settle_units   <= reg_wdata[13:8];
              settle_refused <= 1'b0;
            end else
              settle_refused <= 1'b1;
          end
          ADDR_GAIN_ACQ: begin
            gain_refused <= !gain_acq_legal;
            if (gain_acq_legal)
              gain_acq <= reg_wdata;
          end
          ADDR_GAIN_TRK: begin
            track_refused <= !gain_trk_legal;
            if (gain_trk_legal)
              gain_trk <= reg_wdata[7:0];
          end
          ADDR_GEAR: begin
            gear_refused <= !gear_legal;
            if (gear_legal)
              gear <= reg_wdata;
          end
          ADDR_CODES: begin
            codes_band <= reg_wdata[4:0];
            codes_fine <= reg_wdata[12:5];
          end
          ADDR_MON_THR: begin
            thr_refused <= !thr_legal;
            if (thr_legal)
              mon_thr <= reg_wdata[7:0];
          end
          default: ;
        endcase
      end
    end
  end

  // Live values are sampled on the rising edge before they reach the read multiplexer. Most of them
  // change on the falling edge, and through the multiplexer they had half a cycle to the bus, which
  // missed setup at the slow corner. A read shows the values of the last rising edge.
  logic [4:0]  band_seen;
  logic [2:0]  state_seen;
  logic        lock_seen;
  logic        loss_sticky_seen;
  logic        freq_fault_seen;
  logic        cal_fail_seen;
  logic        ref_lost_seen;
  logic        restarted_seen;
  logic [7:0]  integer_part_seen;
  logic [11:0] mon_count_seen;
  logic        mon_valid_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_seen         <= 5'd0;
      state_seen        <= 3'd0;
      lock_seen         <= 1'b0;
      loss_sticky_seen  <= 1'b0;
      freq_fault_seen   <= 1'b0;
      cal_fail_seen     <= 1'b0;
      ref_lost_seen     <= 1'b0;
      restarted_seen    <= 1'b0;
      integer_part_seen <= 8'd0;
      mon_count_seen    <= 12'd0;
      mon_valid_seen    <= 1'b0;
    end else begin
      band_seen         <= band;
      state_seen        <= state;
      lock_seen         <= lock;
      loss_sticky_seen  <= loss_sticky;
      freq_fault_seen   <= freq_fault;
      cal_fail_seen     <= cal_fail;
      ref_lost_seen     <= ref_lost;
      restarted_seen    <= restarted;
      integer_part_seen <= integer_part;
      mon_count_seen    <= mon_count;
      mon_valid_seen    <= mon_valid;
    end
  end

  // reads
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:      reg_rdata = {2'd0, settle_units, 4'd0, ctrl_nsel, preset, enable};
      ADDR_GAIN_ACQ:  reg_rdata = gain_acq;
      ADDR_GAIN_TRK:  reg_rdata = {8'd0, gain_trk};
      ADDR_GEAR:      reg_rdata = gear;
      ADDR_CODES:     reg_rdata = {3'd0, integer_part_seen, band_seen};
      ADDR_MON_COUNT: reg_rdata = {3'd0, mon_valid_seen, mon_count_seen};
      ADDR_MON_THR:   reg_rdata = {8'd0, mon_thr};
      ADDR_STATUS:    reg_rdata = {1'b0, track_refused, thr_refused, gear_refused, gain_refused, nsel_refused,
                                   restarted_seen, settle_refused, ref_lost_seen, cal_fail_seen, freq_fault_seen,
                                   loss_sticky_seen, lock_seen, state_seen};
      default:        reg_rdata = 16'd0;
    endcase
  end

endmodule

// Register block on the rising reference edge; reads are combinational from the address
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
  input  logic [7:0]  lock_count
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

  logic [15:0] mon_thr;
  logic        settle_refused;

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
      mon_thr        <= 16'h0000;
    end else begin
      // restart lasts one cycle, so the falling-edge sequencer sees it exactly once
      restart <= reg_we && reg_addr == ADDR_CTRL && reg_wdata[4];

      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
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
          ADDR_GAIN_ACQ: gain_acq <= reg_wdata;
          ADDR_GAIN_TRK: gain_trk <= reg_wdata[7:0];
          ADDR_GEAR:     gear <= reg_wdata;
          ADDR_CODES: begin
            codes_band <= reg_wdata[4:0];
            codes_fine <= reg_wdata[12:5];
          end
          ADDR_MON_THR:  mon_thr <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // reads
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:      reg_rdata = {2'd0, settle_units, 4'd0, ctrl_nsel, preset, enable};
      ADDR_GAIN_ACQ:  reg_rdata = gain_acq;
      ADDR_GAIN_TRK:  reg_rdata = {8'd0, gain_trk};
      ADDR_GEAR:      reg_rdata = gear;
      ADDR_CODES:     reg_rdata = {3'd0, integer_part, band};
      ADDR_MON_COUNT: reg_rdata = {8'd0, lock_count};
      ADDR_MON_THR:   reg_rdata = mon_thr;
      ADDR_STATUS:    reg_rdata = {6'd0, restarted, settle_refused, ref_lost, cal_fail, freq_fault,
                                   loss_sticky, lock, state};
      default:        reg_rdata = 16'd0;
    endcase
  end

endmodule

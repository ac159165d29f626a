`timescale 1ps / 1ps
// The logic started in lock: LOCK on 420 ps fast clocks before the handover at 105 ns, the held
// outputs until then, and LOCK kept on a 50 MHz reference with fmon at N / 8 of it and a sign in runs
// of two once the loop closes.
module locked_wrapper_tb;
  localparam int BAND = 5;
  localparam int FINE = 151;
  logic [27:0] din = '0;
  logic [53:0] dout;
  int          edges = 0;
  int          failures = 0;

  hasten_ctrl_cosim_locked #(
    .CODES (BAND | FINE << 5),
    .CTRL  (1 | 1 << 1 | 2 << 2 | 4 << 8)
  ) dut (
    .din  (din),
    .dout (dout)
  );

  // fast clocks, both low from 100.8 ns, and the handover at 105 ns
  initial begin
    repeat (240) begin
      #210 din[25] = 1'b1;
      #210 din[25] = 1'b0;
    end
  end

  initial begin
    repeat (480) begin
      #105 din[26] = 1'b1;
      #105 din[26] = 1'b0;
    end
  end

  initial #105000 din[27] = 1'b1;

  always begin
    #10000 din[0] = 1'b1;
    #10000 din[0] = 1'b0;
  end

  always begin
    #2500 din[3] = 1'b1;
    #2500 din[3] = 1'b0;
  end

  always @(negedge din[0]) begin
    edges <= edges + 1;
    din[2] <= edges / 2 % 2 == 1;
  end

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      $display("FAIL at %0t ps: %s", $time, what);
      failures++;
    end
  endtask

  initial begin
    #50000;
    check(dout[4:0] == BAND && dout[12:5] == FINE, "held codes before the handover");
    check(dout[15] && dout[16] && dout[22:20] == 3'd5, "held bias_en, lock and state");
    check(dut.u_ctrl.state == 3'd5, "LOCK on the fast clocks before the handover");
    #60000;
    check(din[27], "handover at 105 ns");
    check(dut.u_ctrl.integrator == FINE << 8, "integrator on the preset fine code at the handover");
    check(dout[22:20] == 3'd5 && dout[16], "LOCK just after the handover");
    #140000 din[24] = 1'b1;
    repeat (80) begin
      @(posedge din[0]);
      check(dout[16] && dout[22:20] == 3'd5, "LOCK held on the deck's clocks");
      check(dout[17:17] == 1'b0 && dout[19] == 1'b0, "no frequency fault or lost reference");
    end
    check(dout[38:31] >= FINE - 4 && dout[38:31] <= FINE + 4, "integrator near the preset fine code");
    if (failures == 0)
      $display("PASS");
    $finish;
  end
endmodule

// Bit-order probe for d_cosim: din[23] set selects the one-hot output 1 << din[5:0], else din is echoed.
module cosim_bit_order (
  input  logic [23:0] din,
  output logic [39:0] dout
);

  always_comb dout = din[23] ? 40'd1 << din[5:0] : {16'd0, din};

endmodule

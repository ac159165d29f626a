// Bit-order probe for d_cosim: din[23] set selects the one-hot output 1 << din[5:0], else din is echoed.
module cosim_bit_order (
  input  logic [23:0] din,
  output logic [53:0] dout
);

  always_comb dout = din[23] ? 54'd1 << din[5:0] : {30'd0, din};

endmodule

// Behavioural loop for the logic testbenches: phase-accumulator DCO, divider and ideal sampling detector
`timescale 1ns / 1ps

module loop_model (
  input  logic       clk_ref,
  input  logic [4:0] band,
  input  logic [7:0] fine,
  output logic       sign
);

  // The phase is kept as the divided clock's advance on the reference, in reference periods. The DCO's
  // frequency is linear in both codes and changes only when the codes do, on the falling edge, so the
  // phase is piecewise linear and its extremes fall on clock edges.
  real ref_period_ps = 20000.0;
  real lsb_ps        = 9.0;
  real band_lsb      = 122.0;  // a band step of 5.5 % of f at 9 ps per LSB
  real target_fine   = 128.0;
  real target_band   = 16.0;
  real error         = 0.0;
  real tie_min_ps    = 0.0;
  real tie_max_ps    = 0.0;
  logic sample       = 1'b0;

  initial sign = 1'b0;

  function automatic real drift();
    return -((real'(fine) - target_fine) + (real'(band) - target_band) * band_lsb)
           * lsb_ps / ref_period_ps;
  endfunction

  function automatic real tie_ps();
    return error * ref_period_ps;
  endfunction

  task automatic clear_tie();
    tie_min_ps = tie_ps();
    tie_max_ps = tie_ps();
  endtask

  task automatic half_cycle();
    error = error + 0.5 * drift();
    if (tie_ps() < tie_min_ps) tie_min_ps = tie_ps();
    if (tie_ps() > tie_max_ps) tie_max_ps = tie_ps();
  endtask

  // first half of the cycle, on the code from before this edge's update
  always @(negedge clk_ref) half_cycle();

  // The divided clock is high for the first half of its period, so sampling it with the reference
  // reads 1 when its edge came early. The retimed sign is valid 3 ns after the edge.
  always @(posedge clk_ref) begin
    half_cycle();
    sample = error - $floor(error) < 0.5;
    #3 sign = sample;
  end

endmodule

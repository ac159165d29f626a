// Behavioural loop for the logic testbenches: phase-accumulator DCO, divider, prescaler and ideal sampling detector
`timescale 1ns / 1ps

module loop_model (
  input  logic       clk_ref,
  input  logic [4:0] band,
  input  logic [7:0] fine,
  input  logic [1:0] nsel,
  input  logic       fmon_ideal,
  output logic       sign,
  output logic       fmon
);

  // The phase is kept as the divided clock's advance on the reference, in reference periods. The DCO's
  // frequency is linear in both codes and changes only when the codes do, on the falling edge, so the
  // phase is piecewise linear and its extremes fall on clock edges.
  real ref_period_ps = 20000.0;
  real lsb_ps        = 9.0;
  real band_lsb      = 122.0;  // a band step of 5.5 % of f at 9 ps per LSB
  real target_fine   = 128.0;
  real target_band   = 16.0;
  real target_drift  = 0.0;    // fine LSB a reference cycle
  real error         = 0.0;
  real tie_min_ps    = 0.0;
  real tie_max_ps    = 0.0;
  logic sample       = 1'b0;

  // a fine code stuck in the DCO whatever the logic drives
  bit  fine_stuck    = 1'b0;
  real stuck_fine    = 128.0;

  // fmon offset from the codes' frequency, and a stop
  real fmon_offset   = 0.0;
  bit  fmon_stopped  = 1'b0;

  // a one-off delay of fmon's next edge, which moves its phase on the reference
  real fmon_delay_ns = 0.0;

  // Gaussian timing noise on the sample alone, from a fixed seed. The phase itself stays noiseless.
  localparam int unsigned SEED_SQRT2_FRACTION = 32'h6a09e667;
  real sample_noise_ps = 0.0;
  int unsigned noise_state = SEED_SQRT2_FRACTION;

  initial sign = 1'b0;

  task automatic reseed();
    noise_state = SEED_SQRT2_FRACTION;
  endtask

  function automatic real uniform();
    noise_state = noise_state * 32'd1664525 + 32'd1013904223;
    return real'(noise_state) / 4294967296.0;
  endfunction

  // Sum of four uniforms, scaled to unit variance. Its tails end at 3.5 sigma.
  function automatic real gaussian();
    return (uniform() + uniform() + uniform() + uniform() - 2.0) * 1.7320508;
  endfunction

  function automatic real drift();
    return -(((fine_stuck ? stuck_fine : real'(fine)) - target_fine) + (real'(band) - target_band) * band_lsb)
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
    if (sample_noise_ps > 0.0) begin
      real noisy;
      noisy = error + sample_noise_ps * gaussian() / ref_period_ps;
      sample = noisy - $floor(noisy) < 0.5;
    end else
      sample = error - $floor(error) < 0.5;
    #3 sign = sample;
    target_fine = target_fine + target_drift;
  end

  // fmon is the DCO divided by 8, at N/8 of the reference times the DCO's own offset. Edge times are
  // kept in real time, so the 1 ps delay resolution does not add up over a window. In pattern mode
  // (fmon_ideal) it runs on frequency whatever the codes are.
  function automatic real divide_ratio();
    case (nsel)
      2'b00:   return 12.0;
      2'b01:   return 14.0;
      default: return 16.0;
    endcase
  endfunction

  initial begin
    real next_edge;
    fmon = 1'b0;
    next_edge = 1.234;
    forever begin
      real rate;
      rate = divide_ratio() / 8.0 * (1.0 + (fmon_ideal ? 0.0 : drift()) + fmon_offset);

      // The linear DCO reaches zero frequency about 16 bands slower than the target, so a band far
      // out gets a floor of a tenth of the rate instead of a negative delay.
      if (rate < divide_ratio() / 80.0) rate = divide_ratio() / 80.0;
      next_edge = next_edge + ref_period_ps / 1000.0 / rate / 2.0 + fmon_delay_ns;
      fmon_delay_ns = 0.0;
      /* verilator lint_off ZERODLY */
      #(next_edge - $realtime);
      /* verilator lint_on ZERODLY */
      if (!fmon_stopped) fmon = !fmon;
    end
  end

endmodule

`timescale 1ns / 1ps

// real-number model of the switched-capacitor ladder

module ladder_model #(
  parameter int CI1 = 30,
  parameter int CIN = 5,
  parameter int CD1 = 3,
  parameter int C21 = 4,
  parameter int CC13 = 2,
  parameter int CI2 = 19,
  parameter int C12 = 2,
  parameter int C32 = 2,
  parameter int CI3 = 21,
  parameter int C23 = 4,
  parameter int CD3 = 2,
  parameter int CC31 = 2,
  // op-amp figures of each range, defaults from the extracted op-amp at tt;
  // slew per side
  parameter real GAIN_WIDE = 3718.0,
  parameter real GAIN_NARROW = 2589.0,
  parameter real GBW_WIDE = 2.494e6,
  parameter real GBW_NARROW = 0.634e6,
  parameter real SLEW_WIDE = 0.855e6,
  parameter real SLEW_NARROW = 0.248e6,
  parameter real PERIOD_WIDE = 1.5625e-6,
  parameter real PERIOD_NARROW = 6.25e-6,
  // output limit of each range: pairs of ideal and settled differential level
  // in microvolts, rising in the ideal level, first pair foremost; the defaults
  // are a hard limit at 1.8 V
  parameter int LIMIT_POINTS_WIDE = 2,
  parameter int LIMIT_POINTS_NARROW = 2,
  parameter bit [64*LIMIT_POINTS_WIDE-1:0] LIMIT_WIDE =
    {-32'sd1800000, -32'sd1800000, 32'sd1800000, 32'sd1800000},
  parameter bit [64*LIMIT_POINTS_NARROW-1:0] LIMIT_NARROW =
    {-32'sd1800000, -32'sd1800000, 32'sd1800000, 32'sd1800000}
) (
  input logic clk,
  input logic rst_n,
  input logic range,
  input real vin,    // differential, V
  output real vout   // differential u3, V
);

  localparam real PI = 3.14159265358979323846;

  // two non-overlap gaps and the delayed-phase offset are lost from every half period
  localparam real LOST_TIME = 25e-9;

  localparam int IDEAL = 0;
  localparam int SETTLED = 1;

  // summing-node capacitors in each integrating phase
  localparam real SUM1 = CIN + CD1 + C21 + CC13;
  localparam real SUM2 = C12 + C32;
  localparam real SUM3 = C23 + CD3 + CC31;

  localparam real BETA1 = CI1 / (CI1 + SUM1);
  localparam real BETA2 = CI2 / (CI2 + SUM2);
  localparam real BETA3 = CI3 / (CI3 + SUM3);

  // integrators 1 and 3 share phase 1 through cc13 and cc31
  localparam real COUPLED = real'(CI1) * CI3 - real'(CC13) * CC31;

  real u1, u2, u3;
  real next1, next2, next3;
  real range_gain, range_gbw, range_slew, range_settle;
  real charge1, charge3, step1, step2, step3;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real kept(input real step, input real beta, input real gain);
    return step / (1.0 + 1.0 / (gain * beta));
  endfunction

  // slew is per side, as the op-amp bench prints it, and both sides move at
  // once, so the differential step slews at twice that
  function automatic real settled(input real step, input real beta, input real gbw,
                                  input real slew, input real settle_time);
    real tau, linear_range, slew_time;
    tau = 1.0 / (2.0 * PI * beta * gbw);
    linear_range = 2.0 * slew * tau;
    if (magnitude(step) <= linear_range)
      return step * (1.0 - $exp(-settle_time / tau));
    slew_time = (magnitude(step) - linear_range) / (2.0 * slew);
    if (slew_time >= settle_time)
      return (step < 0.0 ? -2.0 : 2.0) * slew * settle_time;
    return step - (step < 0.0 ? -linear_range : linear_range) * $exp(-(settle_time - slew_time) / tau);
  endfunction

  real wide_ideal [LIMIT_POINTS_WIDE], wide_settled [LIMIT_POINTS_WIDE];
  real narrow_ideal [LIMIT_POINTS_NARROW], narrow_settled [LIMIT_POINTS_NARROW];

  function automatic real microvolts(input bit [31:0] word);
    return 1e-6 * $signed(word);
  endfunction

  // unpacked once at time 0, since every select from a packed table copies
  // all of it; the first clock edge comes later
  initial begin
    for (int k = 0; k < LIMIT_POINTS_WIDE; k++) begin
      wide_ideal[k] = microvolts(LIMIT_WIDE[64 * (LIMIT_POINTS_WIDE - 1 - k) + 32 +: 32]);
      wide_settled[k] = microvolts(LIMIT_WIDE[64 * (LIMIT_POINTS_WIDE - 1 - k) +: 32]);
    end
    for (int k = 0; k < LIMIT_POINTS_NARROW; k++) begin
      narrow_ideal[k] = microvolts(LIMIT_NARROW[64 * (LIMIT_POINTS_NARROW - 1 - k) + 32 +: 32]);
      narrow_settled[k] = microvolts(LIMIT_NARROW[64 * (LIMIT_POINTS_NARROW - 1 - k) +: 32]);
    end
  end

  function automatic real limit_point(input logic wide, input int k, input int column);
    if (wide)
      return column == IDEAL ? wide_ideal[k] : wide_settled[k];
    return column == IDEAL ? narrow_ideal[k] : narrow_settled[k];
  endfunction

  // settled level for an ideal differential level, linear between the pairs
  // of the range's table and held at the outermost settled level past its ends
  function automatic real limited(input real level, input logic wide);
    int low, high, middle;
    real ideal_low, ideal_high, settled_low, settled_high;
    low = 0;
    high = (wide ? LIMIT_POINTS_WIDE : LIMIT_POINTS_NARROW) - 1;
    if (level <= limit_point(wide, low, IDEAL))
      return limit_point(wide, low, SETTLED);
    if (level >= limit_point(wide, high, IDEAL))
      return limit_point(wide, high, SETTLED);
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (level < limit_point(wide, middle, IDEAL))
        high = middle;
      else
        low = middle;
    end
    ideal_low = limit_point(wide, low, IDEAL);
    ideal_high = limit_point(wide, high, IDEAL);
    settled_low = limit_point(wide, low, SETTLED);
    settled_high = limit_point(wide, high, SETTLED);
    return settled_low + (settled_high - settled_low) * (level - ideal_low) / (ideal_high - ideal_low);
  endfunction

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      u1 <= 0.0;
      u2 <= 0.0;
      u3 <= 0.0;
    end else begin
      range_gain = range ? GAIN_WIDE : GAIN_NARROW;
      range_gbw = range ? GBW_WIDE : GBW_NARROW;
      range_slew = range ? SLEW_WIDE : SLEW_NARROW;
      range_settle = (range ? PERIOD_WIDE : PERIOD_NARROW) / 2.0 - LOST_TIME;

      // phase 1: integrators 1 and 3
      charge1 = CIN * vin - CD1 * u1 - C21 * u2;
      charge3 = C23 * u2 - CD3 * u3;
      step1 = (CI3 * charge1 + CC13 * charge3) / COUPLED;
      step3 = (CI1 * charge3 + CC31 * charge1) / COUPLED;
      next1 = limited(u1 + settled(kept(step1, BETA1, range_gain), BETA1,
                                   range_gbw, range_slew, range_settle), range);
      next3 = limited(u3 + settled(kept(step3, BETA3, range_gain), BETA3,
                                   range_gbw, range_slew, range_settle), range);

      // phase 2: integrator 2 from the new u1 and u3
      step2 = (C12 * next1 - C32 * next3) / CI2;
      next2 = limited(u2 + settled(kept(step2, BETA2, range_gain), BETA2,
                                   range_gbw, range_slew, range_settle), range);

      u1 <= next1;
      u2 <= next2;
      u3 <= next3;
    end

  assign vout = u3;

endmodule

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
  // slew per side, swing as a differential level
  parameter real GAIN_WIDE = 3718.0,
  parameter real GAIN_NARROW = 2589.0,
  parameter real GBW_WIDE = 2.494e6,
  parameter real GBW_NARROW = 0.634e6,
  parameter real SLEW_WIDE = 0.855e6,
  parameter real SLEW_NARROW = 0.248e6,
  parameter real SWING_WIDE = 1.792,
  parameter real SWING_NARROW = 1.793,
  parameter real PERIOD_WIDE = 1.5625e-6,
  parameter real PERIOD_NARROW = 6.25e-6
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

  // 2^(-1/69) = 0.990, so the limit loses 1 % at the swing, as the inverter that
  // measures the swing does, and less than 1e-22 of the level at half the swing
  localparam real LIMIT_ORDER = 69.0;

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
  real range_gain, range_gbw, range_slew, range_swing, range_settle;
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

  // u / (1 + |u/swing|^p)^(1/p) on the differential level, taken the other way
  // round past the swing so that a large level cannot overflow
  function automatic real limited(input real level, input real swing);
    real ratio;
    ratio = magnitude(level) / swing;
    if (ratio <= 1.0)
      return level / $pow(1.0 + $pow(ratio, LIMIT_ORDER), 1.0 / LIMIT_ORDER);
    return (level < 0.0 ? -swing : swing) / $pow(1.0 + $pow(ratio, -LIMIT_ORDER), 1.0 / LIMIT_ORDER);
  endfunction

  always @* begin
    range_gain = range ? GAIN_WIDE : GAIN_NARROW;
    range_gbw = range ? GBW_WIDE : GBW_NARROW;
    range_slew = range ? SLEW_WIDE : SLEW_NARROW;
    range_swing = range ? SWING_WIDE : SWING_NARROW;
    range_settle = (range ? PERIOD_WIDE : PERIOD_NARROW) / 2.0 - LOST_TIME;

    // phase 1: integrators 1 and 3
    charge1 = CIN * vin - CD1 * u1 - C21 * u2;
    charge3 = C23 * u2 - CD3 * u3;
    step1 = (CI3 * charge1 + CC13 * charge3) / COUPLED;
    step3 = (CI1 * charge3 + CC31 * charge1) / COUPLED;
    next1 = limited(u1 + settled(kept(step1, BETA1, range_gain), BETA1,
                                 range_gbw, range_slew, range_settle), range_swing);
    next3 = limited(u3 + settled(kept(step3, BETA3, range_gain), BETA3,
                                 range_gbw, range_slew, range_settle), range_swing);

    // phase 2: integrator 2 from the new u1 and u3
    step2 = (C12 * next1 - C32 * next3) / CI2;
    next2 = limited(u2 + settled(kept(step2, BETA2, range_gain), BETA2,
                                 range_gbw, range_slew, range_settle), range_swing);
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      u1 <= 0.0;
      u2 <= 0.0;
      u3 <= 0.0;
    end else begin
      u1 <= next1;
      u2 <= next2;
      u3 <= next3;
    end

  assign vout = u3;

endmodule

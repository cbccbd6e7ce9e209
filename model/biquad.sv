// Plain section, damped E or F type: two integrators updated by charge conservation at the end of every p1.
`timescale 1ns / 1ps

module biquad (
    input  logic clk,
    input  real  in,
    input  real  vcm,
    input  real  vdd,
    input  real  d, c, e, k1,          // first integrator banks (F)
    input  real  b, a, k2, cs,         // second integrator banks (F); e or cs is zero
    input  real  gain1, gain2,         // OTA DC gain (V/V)
    input  real  offset1, offset2,     // OTA input offset (V)
    input  real  ugf1, ugf2,           // OTA unity-gain frequency under its load (Hz)
    output real  out
);

    // p1 opens this long after clk rises: the phase generator's delay and non-overlap gap,
    // about 75 ns at slow_cold.
    localparam real PHASE_LOSS = 75e-9;
    localparam real SWING = 0.2;        // OTA output headroom to either rail (V)

    real v1 = 0.0;                      // outputs about vcm, held from the last p1
    real v2 = 0.0;
    real x_last = 0.0;                  // input at the end of the last p1
    real v1_now = 0.0;                  // outputs during p1
    real v2_now = 0.0;
    real p1_time = 8.9e-6;              // length of the last p1 (s)
    realtime rise_time;
    logic clk_last = 1'b0;
    logic p1 = 1'b0;

    function automatic real clamp(input real v);
        real low, high;
        low = SWING - vcm;
        high = vdd - SWING - vcm;
        return v < low ? low : (v > high ? high : v);
    endfunction

    // Exponential settling from the held value towards the charge-balanced one
    function automatic real settle(input real start, input real target, input real ugf, input real beta);
        real tau;
        tau = 1.0 / (2.0 * 3.14159265358979 * ugf * beta);
        return target + (start - target) * $exp(-(p1_time - PHASE_LOSS) / tau);
    endfunction

    // PHASES
    // Transitions from or to x are ignored, so the state only moves on whole clock edges.
    always @(clk) begin
        if (clk === 1'b1 && clk_last === 1'b0) begin
            rise_time = $realtime;
            p1 = 1'b1;
        end else if (clk === 1'b0 && clk_last === 1'b1 && p1) begin
            p1_time = ($realtime - rise_time) * 1e-9;
            v1 = v1_now;
            v2 = v2_now;
            x_last = in - vcm;
            p1 = 1'b0;
        end
        clk_last = clk;
    end

    // CHARGE TRANSFER IN P1
    always @(p1, in) begin
        if (p1) begin
            real x, g1, g2, alpha1, beta1, alpha2, beta2, v1_target, v2_target;
            x = in - vcm;
            g1 = 1.0 / gain1;
            g2 = 1.0 / gain2;
            alpha1 = d * (1.0 + g1) + (c + e + k1) * g1;
            beta1 = d * (1.0 + g1);
            alpha2 = (b + cs) * (1.0 + g2) + (a + k2) * g2;
            beta2 = b * (1.0 + g2) + k2 * g2;

            // second integrator first, it takes V1 from the last p2
            // F damping: cs sits across the second OTA in p1 and is emptied in p2
            v2_target = (beta2 * v2 + a * v1 - k2 * (x - x_last) + (a + cs) * offset2) / alpha2;
            v2_now = clamp(settle(v2, v2_target, ugf2, (b + cs) / (b + cs + a + k2)));

            v1_target = (beta1 * v1 + e * v2 - c * v2_now - k1 * x + (c + e + k1) * offset1) / alpha1;
            v1_now = clamp(settle(v1, v1_target, ugf1, d / (d + c + e + k1)));
        end
    end

    assign out = vcm + v2_now;

endmodule

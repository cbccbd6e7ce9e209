// Positive-feedback core section, from the equations fitted to its extracted transient.
`timescale 1ns / 1ps

module biquad_ppf (
    input  logic clk,
    input  real  in,
    input  real  vcm,
    input  real  vdd,
    input  real  v1_hold, v1_out, v1_in, v1_bias,
    input  real  out_hold, out_v1, out_step, out_bias,
    output real  out
);

    localparam real SWING = 0.2;        // OTA output headroom to either rail (V)

    real v1, v2;                        // outputs about vcm, held from the last p1
    real x_last;                        // input at the end of the last p1
    real v1_now, v2_now;                // outputs during p1
    logic clk_last = 1'b0;
    logic p1 = 1'b0;

    initial begin
        v1 = 0.0;
        v2 = 0.0;
        x_last = 0.0;
        v1_now = 0.0;
        v2_now = 0.0;
    end

    function automatic real clamp(input real v);
        real low, high;
        low = SWING - vcm;
        high = vdd - SWING - vcm;
        return v < low ? low : (v > high ? high : v);
    endfunction

    // PHASES
    always @(clk) begin
        if (clk === 1'b1 && clk_last === 1'b0) begin
            p1 = 1'b1;
        end else if (clk === 1'b0 && clk_last === 1'b1 && p1) begin
            v1 = v1_now;
            v2 = v2_now;
            x_last = in - vcm;
            p1 = 1'b0;
        end
        clk_last = clk;
    end

    // FITTED UPDATE IN P1
    // The fit already holds the OTAs' gain, settling and offset, so nothing is added here.
    always @(p1, in) begin
        if (p1) begin
            real x;
            x = in - vcm;
            v2_now = clamp(out_hold * v2 + out_v1 * v1 + out_step * (x - x_last) + out_bias);
            v1_now = clamp(v1_hold * v1 + v1_out * v2_now + v1_in * x + v1_bias);
        end
    end

    assign out = vcm + v2_now;

endmodule

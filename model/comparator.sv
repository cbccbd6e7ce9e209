// Self-test comparator: strobed decision of inp against inn, held in a clear-dominant latch.
`timescale 1ns / 1ps

module comparator (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    input  logic en,
    input  logic clr,
    input  real  trip,                 // inp - inn at which the decision flips (V)
    output logic decision
);

    // The latch powers up in either state. The sequencer clears it before every judge window,
    // so the model starts it at 0.
    initial decision = 1'b0;

    always @(posedge clk or posedge clr) begin
        if (clr)
            decision <= 1'b0;
        else if (en)
            decision <= (inp - inn > trip);
    end

endmodule

// Filter input select: vin in normal use, vtst or vcm while the self-test drives it.
`timescale 1ns / 1ps

module input_mux (
    input  real  vin,
    input  real  vtst,
    input  real  vcm,
    input  logic test_en,
    input  logic test_level,
    output real  out
);

    assign out = !test_en ? vin : (test_level ? vtst : vcm);

endmodule

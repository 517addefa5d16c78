// ==============================================================================
// divider_release.sv            Divider reset retimed to the reference
// ==============================================================================
`timescale 1ns / 1ps

module divider_release (
    input  logic ref_clock,
    input  logic reset_n,
    input  logic request,
    output logic divider_reset
);

    // The request changes on the falling reference edge and is taken on the
    // rising one, which starts every count window half a period late. A count
    // of 128 over 64 logic cycles then marks exactly 32 times the reference.
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) divider_reset <= 1'b1;
        else          divider_reset <= request;

endmodule

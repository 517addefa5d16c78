// ==============================================================================
// ctrl_clock.sv                 Logic clock at half the reference
// ==============================================================================
`timescale 1ns / 1ps

module ctrl_clock (
    input  logic ref_clock,
    input  logic reset_n,
    output logic ctrl_clock
);

    // Toggled on the falling edge, so every logic edge sits half a reference
    // period away from a locked divided edge
    always_ff @(negedge ref_clock or negedge reset_n)
        if (!reset_n) ctrl_clock <= 1'b0;
        else          ctrl_clock <= ~ctrl_clock;

endmodule

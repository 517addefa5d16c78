// ==============================================================================
// synchroniser.sv               Two-flop synchroniser
// ==============================================================================
`timescale 1ns / 1ps

module synchroniser #(
    parameter int WIDTH = 1
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) {out, first} <= '0;
        else          {out, first} <= {first, in};

endmodule

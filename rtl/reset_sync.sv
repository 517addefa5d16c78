// ==============================================================================
// reset_sync.sv                 Asynchronous assert, synchronous release
// ==============================================================================
`timescale 1ns / 1ps

module reset_sync (
    input  logic clock,
    input  logic reset_n,
    output logic reset_n_sync
);

    logic first;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) {reset_n_sync, first} <= 2'b00;
        else          {reset_n_sync, first} <= {first, 1'b1};

endmodule

// ==============================================================================
// divided_counter.sv            Divided-clock counter, synchronised read-out
// ==============================================================================
`timescale 1ns / 1ps

module divided_counter (
    input  logic       divided,
    input  logic       divider_reset,
    input  logic       clock,
    input  logic       reset_n,
    output logic [7:0] count
);

    logic [7:0] binary;
    logic [7:0] gray;
    logic [7:0] gray_sync;
    logic [7:0] next;

    // Divided-clock side
    assign next = binary + 8'd1;

    always_ff @(posedge divided or posedge divider_reset)
        if (divider_reset) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= next;
            gray   <= next ^ (next >> 1);
        end

    // Logic-clock side
    synchroniser #(.WIDTH(8)) sync_gray (
        .clock   (clock),
        .reset_n (reset_n),
        .in      (gray),
        .out     (gray_sync)
    );

    always_comb
        for (int i = 0; i < 8; i++)
            count[i] = ^(gray_sync >> i);

endmodule

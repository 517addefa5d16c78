// ==============================================================================
// drift_tracker.sv              Fine-bank stepping with carries into the coarse bank
// ==============================================================================
`timescale 1ns / 1ps

module drift_tracker (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       load,
    input  logic [5:0] load_code,
    input  logic [5:0] coarse,
    input  logic [5:0] carry_units,
    input  logic       high,
    input  logic       low,
    output logic [5:0] code,
    output logic       coarse_down,
    output logic       coarse_up,
    output logic       at_end,
    output logic       exhausted
);

    localparam int PERSIST = 16;
    localparam int PACING  = 39;     // 0.499 us of 12.8 ns cycles

    logic [4:0] persist;
    logic [5:0] pacing;
    logic [5:0] back;
    logic       outside;
    logic       was_high;
    logic       due;
    logic       bottom;
    logic       top;
    logic       blocked;

    assign outside = high ^ low;
    assign due     = enable && persist == PERSIST && pacing == PACING;
    assign bottom  = code == 6'd0  && coarse == 6'd0;
    assign top     = code == 6'd63 && coarse == 6'd63;
    assign at_end  = bottom || top;
    assign blocked = high ? bottom : top;

    // A carry moves the fine code back by the coarse LSB in fine units less
    // one, so the net step is about one unit the wanted way. Zero reads as one
    // to keep the fine code from wrapping.
    assign back        = carry_units == 6'd0 ? 6'd1 : carry_units;
    assign coarse_down = due && high  && code == 6'd0  && coarse != 6'd0;
    assign coarse_up   = due && !high && code == 6'd63 && coarse != 6'd63;

    // Persistence
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            persist  <= '0;
            was_high <= 1'b0;
        end else if (!enable || !outside || high != was_high || due) begin
            persist  <= outside ? 5'd1 : 5'd0;
            was_high <= high;
        end else if (persist != PERSIST) begin
            persist  <= persist + 5'd1;
        end

    // Pacing
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)                          pacing <= '0;
        else if (!enable || (due && !blocked)) pacing <= '0;
        else if (pacing != PACING)             pacing <= pacing + 6'd1;

    // HI means VTUNE sits above the window, so the oscillator runs slow at
    // mid VTUNE. A fine unit is a capacitor, so HI removes one and LO adds one.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            code      <= 6'd31;
            exhausted <= 1'b0;
        end else if (load) begin
            code      <= load_code;
            exhausted <= 1'b0;
        end else if (due) begin
            if (high) begin
                if (code != 6'd0)        code <= code - 6'd1;
                else if (coarse_down)    code <= back - 6'd1;
                else                     exhausted <= 1'b1;
            end else begin
                if (code != 6'd63)       code <= code + 6'd1;
                else if (coarse_up)      code <= 6'd0 - back;
                else                     exhausted <= 1'b1;
            end
        end

endmodule

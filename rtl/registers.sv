// ==============================================================================
// registers.sv                  Register port on the logic clock
// ==============================================================================
`timescale 1ns / 1ps

module registers (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [3:0] address,
    input  logic [7:0] write_data,
    input  logic       write_enable,
    output logic [7:0] read_data,

    // Control
    output logic       fallback,
    output logic       warm,
    output logic       power_down,
    output logic [5:0] warm_coarse,
    output logic [5:0] warm_fine,
    output logic [5:0] carry_units,

    // Status
    input  logic       lock,
    input  logic       lol_set,
    input  logic       cal_fail,
    input  logic       drift_limit,
    input  logic       high,
    input  logic       low,
    input  logic [5:0] coarse,
    input  logic [5:0] fine,
    input  logic [2:0] state_code,
    output logic       lol
);

    // ------------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------------
    localparam logic [3:0] CONTROL     = 4'h0;
    localparam logic [3:0] WARM_COARSE = 4'h1;
    localparam logic [3:0] WARM_FINE   = 4'h2;
    localparam logic [3:0] STATUS      = 4'h3;
    localparam logic [3:0] COARSE      = 4'h4;
    localparam logic [3:0] FINE        = 4'h5;
    localparam logic [3:0] STATE       = 4'h6;
    localparam logic [3:0] CARRY       = 4'h7;

    // Fine units that one coarse step is worth, 8.6 at tt and 9.6 at ff_cold
    // in the model fits. A net carry step of about 3 MHz slips the
    // loop at ff_cold, so the reset value sits between the two.
    localparam logic [5:0] CARRY_RESET = 6'd9;

    logic       status_read;
    logic [7:0] selected;

    assign status_read = address == STATUS && !write_enable;

    // Writable registers
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            {power_down, warm, fallback} <= 3'b000;
            warm_coarse                  <= 6'd0;
            warm_fine                    <= 6'd31;
            carry_units                  <= CARRY_RESET;
        end else if (write_enable) begin
            case (address)
                CONTROL:     {power_down, warm, fallback} <= write_data[2:0];
                WARM_COARSE: warm_coarse                  <= write_data[5:0];
                WARM_FINE:   warm_fine                    <= write_data[5:0];
                CARRY:       carry_units                  <= write_data[5:0];
                default: ;
            endcase
        end

    // Sticky loss of lock, cleared by a read of STATUS after it has been returned
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)         lol <= 1'b0;
        else if (lol_set)     lol <= 1'b1;
        else if (status_read) lol <= 1'b0;

    // Read-back
    always_comb
        case (address)
            CONTROL:     selected = {5'd0, power_down, warm, fallback};
            WARM_COARSE: selected = {2'd0, warm_coarse};
            WARM_FINE:   selected = {2'd0, warm_fine};
            STATUS:      selected = {2'd0, low, high, drift_limit, cal_fail, lol, lock};
            COARSE:      selected = {2'd0, coarse};
            FINE:        selected = {2'd0, fine};
            STATE:       selected = {5'd0, state_code};
            CARRY:       selected = {2'd0, carry_units};
            default:     selected = 8'd0;
        endcase

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) read_data <= '0;
        else          read_data <= selected;

endmodule

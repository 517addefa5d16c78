// ==============================================================================
// esspel_logic.sv               Esspel control logic, top level
// ==============================================================================
`timescale 1ns / 1ps

module esspel_logic (
    input  logic        RST_N,
    input  logic        REF,
    input  logic        DIV,
    input  logic        HI,
    input  logic        LO,
    input  logic        DZFLAG,
    input  logic [3:0]  REG_ADDR,
    input  logic [7:0]  REG_WDATA,
    input  logic        REG_WE,
    output logic [7:0]  REG_RDATA,
    output logic        CTRL_CLK,
    output logic        PD,
    output logic        EN,
    output logic        DZEN,
    output logic        DZWIDE,
    output logic        DZCLR,
    output logic        FB,
    output logic        PRESET,
    output logic        DRST,
    output logic [62:0] C,
    output logic [62:0] F,
    output logic        LOCK,
    output logic        LOL
);

    logic       reset_n;
    logic       high;
    logic       low;
    logic       flag;
    logic [7:0] count;
    logic       divider_request;
    logic       fallback;
    logic       warm;
    logic       power_down;
    logic [5:0] coarse;
    logic [5:0] warm_coarse;
    logic [5:0] warm_fine;
    logic [5:0] carry_units;
    logic       fine_load;
    logic [5:0] fine_load_code;
    logic [5:0] fine;
    logic       tracking;
    logic       coarse_down;
    logic       coarse_up;
    logic       at_end;
    logic       exhausted;
    logic       lock;
    logic       lol_set;
    logic       cal_fail;
    logic [2:0] state_code;

    // ------------------------------------------------------------------------------
    // Clock, reset and inputs
    // ------------------------------------------------------------------------------
    ctrl_clock clock_divider (
        .ref_clock  (REF),
        .reset_n    (RST_N),
        .ctrl_clock (CTRL_CLK)
    );

    reset_sync reset_release (
        .clock        (CTRL_CLK),
        .reset_n      (RST_N),
        .reset_n_sync (reset_n)
    );

    synchroniser #(.WIDTH(3)) sync_inputs (
        .clock   (CTRL_CLK),
        .reset_n (reset_n),
        .in      ({HI, LO, DZFLAG}),
        .out     ({high, low, flag})
    );

    // ------------------------------------------------------------------------------
    // Divided clock
    // ------------------------------------------------------------------------------
    divider_release release_on_reference (
        .ref_clock     (REF),
        .reset_n       (reset_n),
        .request       (divider_request),
        .divider_reset (DRST)
    );

    divided_counter counter (
        .divided       (DIV),
        .divider_reset (DRST),
        .clock         (CTRL_CLK),
        .reset_n       (reset_n),
        .count         (count)
    );

    // ------------------------------------------------------------------------------
    // Sequencer and drift tracking
    // ------------------------------------------------------------------------------
    sequencer control (
        .clock           (CTRL_CLK),
        .reset_n         (reset_n),
        .power_down      (power_down),
        .warm            (warm),
        .fallback        (fallback),
        .warm_coarse     (warm_coarse),
        .warm_fine       (warm_fine),
        .count           (count),
        .flag            (flag),
        .exhausted       (exhausted),
        .coarse_down     (coarse_down),
        .coarse_up       (coarse_up),
        .pd              (PD),
        .preset          (PRESET),
        .divider_request (divider_request),
        .fb              (FB),
        .en              (EN),
        .dzen            (DZEN),
        .dzwide          (DZWIDE),
        .dzclr           (DZCLR),
        .coarse          (coarse),
        .fine_load       (fine_load),
        .fine_load_code  (fine_load_code),
        .tracking        (tracking),
        .lock            (lock),
        .lol_set         (lol_set),
        .cal_fail        (cal_fail),
        .state_code      (state_code)
    );

    drift_tracker drift (
        .clock       (CTRL_CLK),
        .reset_n     (reset_n),
        .enable      (tracking),
        .load        (fine_load),
        .load_code   (fine_load_code),
        .coarse      (coarse),
        .carry_units (carry_units),
        .high        (high),
        .low         (low),
        .code        (fine),
        .coarse_down (coarse_down),
        .coarse_up   (coarse_up),
        .at_end      (at_end),
        .exhausted   (exhausted)
    );

    // ------------------------------------------------------------------------------
    // Bank lines
    // ------------------------------------------------------------------------------
    thermometer coarse_decoder (
        .code  (coarse),
        .units (C)
    );

    thermometer fine_decoder (
        .code  (fine),
        .units (F)
    );

    // ------------------------------------------------------------------------------
    // Registers and status
    // ------------------------------------------------------------------------------
    registers register_port (
        .clock        (CTRL_CLK),
        .reset_n      (reset_n),
        .address      (REG_ADDR),
        .write_data   (REG_WDATA),
        .write_enable (REG_WE),
        .read_data    (REG_RDATA),
        .fallback     (fallback),
        .warm         (warm),
        .power_down   (power_down),
        .warm_coarse  (warm_coarse),
        .warm_fine    (warm_fine),
        .carry_units  (carry_units),
        .lock         (LOCK),
        .lol_set      (lol_set),
        .cal_fail     (cal_fail),
        .drift_limit  (at_end),
        .high         (high),
        .low          (low),
        .coarse       (coarse),
        .fine         (fine),
        .state_code   (state_code),
        .lol          (LOL)
    );

    assign LOCK = lock && !cal_fail;

endmodule

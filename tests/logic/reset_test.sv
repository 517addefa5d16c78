// ==============================================================================
// reset_test.sv                 Unknown outputs after reset, cold and warm
// ==============================================================================
`timescale 1ns / 1ps

module reset_test;

    localparam int CYCLES = 3000;

    logic         rst_n, ref_clock, divided, high, low, flag;
    logic [3:0]   address;
    logic [7:0]   write_data;
    logic         write_enable;
    logic [7:0]   read_data;
    logic         ctrl_clock, pd, en, dzen, dzwide, dzclr, fb, preset, drst, lock, lol;
    logic [62:0]  coarse;
    logic [62:0]  fine;
    logic [144:0] outputs;
    logic [144:0] unknown;
    logic         running;
    int           total;

    esspel_logic dut (
        .RST_N     (rst_n),
        .REF       (ref_clock),
        .DIV       (divided),
        .HI        (high),
        .LO        (low),
        .DZFLAG    (flag),
        .REG_ADDR  (address),
        .REG_WDATA (write_data),
        .REG_WE    (write_enable),
        .REG_RDATA (read_data),
        .CTRL_CLK  (ctrl_clock),
        .PD        (pd),
        .EN        (en),
        .DZEN      (dzen),
        .DZWIDE    (dzwide),
        .DZCLR     (dzclr),
        .FB        (fb),
        .PRESET    (preset),
        .DRST      (drst),
        .C         (coarse),
        .F         (fine),
        .LOCK      (lock),
        .LOL       (lol)
    );

    assign outputs = {read_data, ctrl_clock, pd, en, dzen, dzwide, dzclr, fb, preset, drst,
                      coarse, fine, lock, lol};

    // ------------------------------------------------------------------------------
    // Reference and divided clock
    // ------------------------------------------------------------------------------
    // The divided clock runs at exactly the reference rate and 0.1 ns behind
    // it, so the logic goes on from band search into lock
    logic clocks_on;

    always begin
        if (clocks_on) begin
            ref_clock = 1'b1;
            #0.1 divided = 1'b1;
            #3.1 ref_clock = 1'b0;
            #0.1 divided = 1'b0;
            #3.1;
        end else begin
            #3.2;
        end
    end

    // ------------------------------------------------------------------------------
    // Unknown output bits, each counted once a run
    // ------------------------------------------------------------------------------
    always @(posedge ref_clock)
        if (running)
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i])) unknown[i] = 1'b1;

    task automatic all_unknown;
        clocks_on    = 1'b0;
        rst_n        = 1'bx;
        ref_clock    = 1'bx;
        divided      = 1'bx;
        high         = 1'bx;
        low          = 1'bx;
        flag         = 1'bx;
        address      = 'x;
        write_data   = 'x;
        write_enable = 1'bx;
    endtask

    task automatic reset_and_run(input bit warm);
        all_unknown();
        #100 rst_n = 1'b0;
        #50;
        high         = 1'b0;
        low          = 1'b0;
        flag         = 1'b0;
        address      = 4'h0;
        write_data   = 8'h00;
        write_enable = 1'b0;
        clocks_on    = 1'b1;
        #100 rst_n   = 1'b1;
        unknown      = '0;
        running      = 1'b1;

        if (warm) begin
            repeat (4) @(posedge ctrl_clock);
            write(4'h1, 8'd32);
            write(4'h2, 8'd31);
            write(4'h0, 8'h02);
        end

        repeat (CYCLES) @(posedge ctrl_clock);
        running = 1'b0;
        $display("%s: unknown_bits = %0d lock = %b", warm ? "warm" : "cold", $countones(unknown), lock);
        total += $countones(unknown);
    endtask

    task automatic write(input logic [3:0] where, input logic [7:0] value);
        address      <= where;
        write_data   <= value;
        write_enable <= 1'b1;
        @(posedge ctrl_clock);
        write_enable <= 1'b0;
        address      <= 4'h3;
    endtask

    initial begin
        running = 1'b0;
        total   = 0;
        reset_and_run(1'b0);
        reset_and_run(1'b1);
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule

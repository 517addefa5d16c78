// ==============================================================================
// cosim_host.sv                 Logic and register host for d_cosim
// ==============================================================================
`timescale 1ns / 1ps

module cosim_host #(
    parameter int FALLBACK    = 0,
    parameter int WARM        = 0,
    parameter int WARM_COARSE = 0,
    parameter int WARM_FINE   = 31,
    parameter int CARRY_UNITS = 0,       // fine units a coarse carry is worth, 0 for the reset value
    parameter int MODE_CYCLE  = 0        // cycle of a write that flips the mode bit, 0 for none
) (
    input  wire  [5:0]  sense,
    output wire  [18:0] drive
);

    logic        rst_n, ref_clock, divided, high, low, flag;
    logic [3:0]  address;
    logic [7:0]  write_data;
    logic        write_enable;
    logic [7:0]  read_data;
    logic        ctrl_clock;
    logic        pd, en, dzen, dzwide, dzclr, fb, preset, drst, lock, lol;
    logic [62:0] coarse_units;
    logic [62:0] fine_units;
    logic [5:0]  coarse;
    logic [5:0]  fine;
    logic [5:0]  status, coarse_read, fine_read;
    logic [2:0]  state_read;
    logic [15:0] cycle;
    logic [3:0]  pending;
    logic        fallback_now;

    assign {rst_n, ref_clock, divided, high, low, flag} = sense;

    assign drive = {en, fb, preset, drst, coarse, fine, dzen, dzwide, dzclr};

    // Units on in each thermometer, for the plant's bank law
    always_comb begin
        coarse = '0;
        fine   = '0;
        for (int i = 0; i < 63; i++) begin
            coarse += 6'(coarse_units[i]);
            fine   += 6'(fine_units[i]);
        end
    end

    esspel_logic logic_under_test (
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
        .C         (coarse_units),
        .F         (fine_units),
        .LOCK      (lock),
        .LOL       (lol)
    );

    // ------------------------------------------------------------------------------
    // Writes after reset, then a read of STATUS, COARSE, FINE and STATE every 16 cycles
    // ------------------------------------------------------------------------------
    always_ff @(posedge ctrl_clock or negedge rst_n)
        if (!rst_n) begin
            cycle        <= '0;
            address      <= 4'h0;
            write_data   <= '0;
            write_enable <= 1'b0;
            pending      <= 4'h0;
            fallback_now <= FALLBACK != 0;
            status       <= '0;
            state_read   <= '0;
            coarse_read  <= '0;
            fine_read    <= '0;
        end else begin
            cycle        <= cycle + 16'd1;
            write_enable <= 1'b0;
            address      <= 4'h0;

            // Read data arrives two edges after its address
            case (pending)
                4'h3:    status      <= read_data[5:0];
                4'h4:    coarse_read <= read_data[5:0];
                4'h5:    fine_read   <= read_data[5:0];
                4'h6:    state_read  <= read_data[2:0];
                default: ;
            endcase
            pending <= address;

            case (cycle)
                16'd2: begin
                    address      <= 4'h1;
                    write_data   <= 8'(WARM_COARSE);
                    write_enable <= 1'b1;
                end
                16'd3: begin
                    address      <= 4'h2;
                    write_data   <= 8'(WARM_FINE);
                    write_enable <= 1'b1;
                end
                16'd4: begin
                    address      <= 4'h0;
                    write_data   <= {6'd0, WARM != 0, FALLBACK != 0};
                    write_enable <= 1'b1;
                end
                16'd5:
                    if (CARRY_UNITS != 0) begin
                        address      <= 4'h7;
                        write_data   <= 8'(CARRY_UNITS);
                        write_enable <= 1'b1;
                    end
                default:
                    if (MODE_CYCLE != 0 && cycle == 16'(MODE_CYCLE)) begin
                        address      <= 4'h0;
                        write_data   <= {6'd0, WARM != 0, !fallback_now};
                        write_enable <= 1'b1;
                        fallback_now <= !fallback_now;
                    end else if (cycle[3:0] == 4'd8 && cycle > 16'd16) begin
                        address <= 4'h3 + 4'(cycle[5:4]);
                    end
            endcase
        end

    // ------------------------------------------------------------------------------
    // Event record, one line at every change
    // ------------------------------------------------------------------------------
    integer     record;
    wire  [2:0] sequencer_state = logic_under_test.control.state;

    initial begin
        record = $fopen("logic_events.txt", "w");
        $fdisplay(record, "time_ns pd en dzen dzwide dzclr fb preset drst coarse fine lock lol status state coarse_read fine_read hi lo flag sequence");
    end

    always @(pd, en, dzen, dzwide, dzclr, fb, preset, drst, coarse, fine, lock, lol,
             status, state_read, coarse_read, fine_read, high, low, flag, sequencer_state) begin
        $fdisplay(record, "%0.3f %b %b %b %b %b %b %b %b %0d %0d %b %b %0d %0d %0d %0d %b %b %b %0d",
                  $realtime, pd, en, dzen, dzwide, dzclr, fb, preset, drst, coarse, fine, lock, lol,
                  status, state_read, coarse_read, fine_read, high, low, flag, sequencer_state);
        $fflush(record);
    end

    // ------------------------------------------------------------------------------
    // Count reads and clock edges
    // ------------------------------------------------------------------------------
    // The count and the flag cross a two-flop synchroniser, so what the
    // sequencer reads at a logic edge was taken by the first flop two edges
    // earlier. Each read is written with that sampling instant.
    integer reads, edges;
    realtime sampled [0:1];

    initial begin
        reads = $fopen("logic_reads.txt", "w");
        edges = $fopen("clock_edges.txt", "w");
        $fdisplay(reads, "time_ns sample_ns state count delta flag");
        $fdisplay(edges, "time_ns clock");
        sampled[0] = 0.0;
        sampled[1] = 0.0;
    end

    always @(posedge ctrl_clock) begin
        if (logic_under_test.control.read_now && rst_n)
            $fdisplay(reads, "%0.3f %0.3f %0d %0d %0d %b", $realtime, sampled[1], sequencer_state,
                      logic_under_test.control.count, logic_under_test.control.delta,
                      logic_under_test.control.flag);
        $fflush(reads);
        sampled[1] = sampled[0];
        sampled[0] = $realtime;
    end

    always @(posedge ref_clock) begin
        $fdisplay(edges, "%0.3f ref", $realtime);
        $fflush(edges);
    end

    always @(posedge divided) begin
        $fdisplay(edges, "%0.3f div", $realtime);
        $fflush(edges);
    end

endmodule

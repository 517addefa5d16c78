// ==============================================================================
// sequencer.sv                  Start-up, band search, handover and lock
// ==============================================================================
`timescale 1ns / 1ps

module sequencer (
    input  logic       clock,
    input  logic       reset_n,

    // Registers
    input  logic       power_down,
    input  logic       warm,
    input  logic       fallback,
    input  logic [5:0] warm_coarse,
    input  logic [5:0] warm_fine,

    // Synchronised observations
    input  logic [7:0] count,
    input  logic       flag,
    input  logic       exhausted,
    input  logic       coarse_down,
    input  logic       coarse_up,

    // Analog controls
    output logic       pd,
    output logic       preset,
    output logic       divider_request,
    output logic       fb,
    output logic       en,
    output logic       dzen,
    output logic       dzwide,
    output logic       dzclr,
    output logic [5:0] coarse,

    // Fine bank and status
    output logic       fine_load,
    output logic [5:0] fine_load_code,
    output logic       tracking,
    output logic       lock,
    output logic       lol_set,
    output logic       cal_fail,
    output logic [2:0] state_code
);

    typedef enum logic [2:0] {
        OFF      = 3'd0,
        BIAS     = 3'd1,
        SEARCH   = 3'd2,
        ACQUIRE  = 3'd3,
        QUALIFY  = 3'd4,
        TRACK    = 3'd5,
        FAIL     = 3'd6
    } state_t;

    // ------------------------------------------------------------------------------
    // Timing in logic cycles of 12.8 ns
    // ------------------------------------------------------------------------------
    localparam int BIAS_WAIT     = 79;    // 1.011 us
    localparam int SETTLE        = 4;     // bank settling with the divider in reset
    localparam int COMPARE       = 64;    // 128 reference cycles
    localparam int ACQUIRE_LIMIT = 625;   // 8 us
    localparam int WINDOW        = 32;    // 64 reference cycles a read
    localparam int READS         = 4;
    localparam logic [7:0] TARGET_SEARCH = 8'd128;
    localparam logic [7:0] TARGET_READ   = 8'd64;
    localparam logic [5:0] FINE_MID      = 6'd31;

    state_t     state;
    logic [9:0] timer;
    logic [9:0] acquire_timer;
    logic [4:0] window;
    logic [7:0] last_count;
    logic [7:0] delta;
    logic [2:0] bit_index;
    logic       settling;
    logic       rerun_used;
    logic       locked_mode;
    logic [2:0] good_reads;
    logic [2:0] bad_reads;
    logic       read_now;
    logic       match;
    logic       good;

    assign state_code = state;
    assign delta      = count - last_count;
    assign read_now   = window == WINDOW - 1;
    assign match      = delta == TARGET_READ;
    assign good       = match && (locked_mode || !flag);

    // ------------------------------------------------------------------------------
    // Analog settings by state
    // ------------------------------------------------------------------------------
    always_comb begin
        pd       = 1'b0;
        preset   = 1'b0;
        fb       = 1'b1;
        en       = 1'b0;
        dzen     = 1'b0;
        dzwide   = 1'b0;
        tracking = 1'b0;
        case (state)
            OFF:     begin pd = 1'b1; preset = 1'b1; end
            BIAS:    preset = 1'b1;
            SEARCH:  preset = 1'b1;
            QUALIFY: dzen = 1'b1;
            TRACK: begin
                tracking = 1'b1;
                if (!locked_mode) begin
                    fb     = 1'b0;
                    en     = 1'b1;
                    dzen   = 1'b1;
                    dzwide = 1'b1;
                end
            end
            default: ;
        endcase
    end

    // ------------------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------------------
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state           <= OFF;
            timer           <= '0;
            acquire_timer   <= '0;
            window          <= '0;
            last_count      <= '0;
            bit_index       <= '0;
            settling        <= 1'b0;
            rerun_used      <= 1'b0;
            locked_mode     <= 1'b0;
            good_reads      <= '0;
            bad_reads       <= '0;
            coarse          <= '0;
            divider_request <= 1'b1;
            dzclr           <= 1'b0;
            fine_load       <= 1'b0;
            fine_load_code  <= FINE_MID;
            lock            <= 1'b0;
            lol_set         <= 1'b0;
            cal_fail        <= 1'b0;
        end else begin
            dzclr     <= 1'b0;
            fine_load <= 1'b0;
            lol_set   <= 1'b0;
            timer     <= timer + 10'd1;
            window    <= window + 5'd1;
            if (read_now) last_count <= count;
            if (state == ACQUIRE || state == QUALIFY) acquire_timer <= acquire_timer + 10'd1;

            // Drift carries, in the edge that moves the fine code back
            if (coarse_down)    coarse <= coarse - 6'd1;
            else if (coarse_up) coarse <= coarse + 6'd1;

            if (power_down) begin
                state           <= OFF;
                divider_request <= 1'b1;
                lock            <= 1'b0;
                cal_fail        <= 1'b0;
                rerun_used      <= 1'b0;
            end else case (state)

                // Bias release and wait
                OFF: begin
                    state <= BIAS;
                    timer <= '0;
                end

                BIAS:
                    if (timer == BIAS_WAIT - 1) begin
                        fine_load <= 1'b1;
                        if (warm) begin
                            coarse         <= warm_coarse;
                            fine_load_code <= warm_fine;
                            state          <= ACQUIRE;
                            divider_request <= 1'b0;
                            acquire_timer  <= '0;
                            window         <= '0;
                            last_count     <= '0;
                        end else begin
                            fine_load_code <= FINE_MID;
                            state          <= SEARCH;
                            coarse         <= 6'b100000;
                            bit_index      <= 3'd5;
                            settling       <= 1'b1;
                            timer          <= '0;
                        end
                    end

                // Successive approximation, one bit a compare
                SEARCH:
                    if (settling) begin
                        if (timer == SETTLE - 1) begin
                            settling        <= 1'b0;
                            divider_request <= 1'b0;
                            timer           <= '0;
                        end
                    end else if (timer == COMPARE + 1) begin
                        // More capacitance lowers the frequency, so a trial bit stays while
                        // the count still reaches the target
                        if (count < TARGET_SEARCH) coarse[bit_index] <= 1'b0;
                        divider_request <= bit_index != 3'd0;
                        timer           <= '0;
                        if (bit_index == 3'd0) begin
                            state         <= ACQUIRE;
                            acquire_timer <= '0;
                            window        <= '0;
                            last_count    <= '0;
                        end else begin
                            bit_index             <= bit_index - 3'd1;
                            coarse[bit_index - 1] <= 1'b1;
                            settling              <= 1'b1;
                        end
                    end

                // Helper alone in the fallback setting, dead zone off
                ACQUIRE, QUALIFY:
                    if (acquire_timer == ACQUIRE_LIMIT - 1) begin
                        if (rerun_used) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            rerun_used      <= 1'b1;
                            state           <= SEARCH;
                            fine_load       <= 1'b1;
                            fine_load_code  <= FINE_MID;
                            coarse          <= 6'b100000;
                            bit_index       <= 3'd5;
                            settling        <= 1'b1;
                            divider_request <= 1'b1;
                            timer           <= '0;
                        end
                    end else if (read_now) begin
                        if (state == ACQUIRE) begin
                            if (match) begin
                                state <= QUALIFY;
                                dzclr <= 1'b1;
                            end
                        end else if (flag) begin
                            dzclr <= 1'b1;
                        end else if (match) begin
                            // Narrow zone quiet for a whole window: hand over
                            state       <= TRACK;
                            dzclr       <= 1'b1;
                            locked_mode <= fallback;
                            good_reads  <= '0;
                            bad_reads   <= '0;
                        end
                    end

                // Sampling or fallback lock, drift tracking on
                TRACK:
                    if (exhausted) begin
                        state    <= FAIL;
                        lock     <= 1'b0;
                        cal_fail <= 1'b1;
                    end else if (fallback != locked_mode) begin
                        state         <= ACQUIRE;
                        lock          <= 1'b0;
                        acquire_timer <= '0;
                    end else if (read_now) begin
                        if (flag) dzclr <= 1'b1;
                        if (good) begin
                            bad_reads <= '0;
                            if (good_reads == READS - 1) begin
                                lock       <= 1'b1;
                                rerun_used <= 1'b0;
                            end else begin
                                good_reads <= good_reads + 3'd1;
                            end
                        end else begin
                            good_reads <= '0;
                            if (bad_reads == READS - 1) begin
                                lol_set       <= lock;
                                lock          <= 1'b0;
                                bad_reads     <= '0;
                                state         <= ACQUIRE;
                                acquire_timer <= '0;
                            end else begin
                                bad_reads <= bad_reads + 3'd1;
                            end
                        end
                    end

                // Calibration failed: the helper keeps the loop near its band
                FAIL: ;

                default: state <= OFF;
            endcase
        end

endmodule

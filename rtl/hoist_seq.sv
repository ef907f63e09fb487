`timescale 1ns/1ps

// Sequencer for one stimulation pulse of the current DAC. A start latches the code and steps
// through setup, stimulation, gap and short, and stimulation ends on a stop or, raising tmo,
// after 1024 clocks. The output switch (oen) closes with the units and opens one clock after
// they turn off, so the units' tail and the charge on the DAC's internal node still reach the
// electrode. The electrode short (shtn low) is released one clock before oen closes, applied
// again at least one clock after oen opens and then held at least as long as the stimulation.

module hoist_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       stop,
    input  logic [2:0] code,
    output logic [6:0] on,
    output logic [2:0] pre,
    output logic       oen,
    output logic       shtn,
    output logic       tmo
);

    localparam int SETUP_CLOCKS = 17;
    localparam int GAP_CLOCKS = 10;
    localparam int TIMEOUT_GAP_CLOCKS = 2;
    localparam int SHORT_MIN_CLOCKS = 100;
    localparam int STIM_MAX_CLOCKS = 1024;

    typedef enum logic [2:0] {
        IDLE  = 3'd0,
        SETUP = 3'd1,
        STIM  = 3'd2,
        GAP   = 3'd3,
        SHORT = 3'd4
    } state_t;

    state_t      state, state_next;
    logic [10:0] count, count_next;
    logic [10:0] short_clocks, short_clocks_next;
    logic [2:0]  level, level_next;
    logic        armed, armed_next;
    logic        tmo_next;

    function automatic logic [6:0] thermometer(input logic [2:0] value);
        for (int unit = 0; unit < 7; unit++)
            thermometer[unit] = unit < value;
    endfunction

    // Next state
    always_comb begin
        state_next = state;
        count_next = count + 11'd1;
        short_clocks_next = short_clocks;
        level_next = level;
        armed_next = 1'b0;
        tmo_next = tmo;

        case (state)
            IDLE: begin
                count_next = '0;
                armed_next = armed | ~start;
                // A stop on the same edge as a start rejects the start, and the start must
                // still go low before it can be taken again.
                if (start && armed) begin
                    armed_next = 1'b0;
                    if (!stop) begin
                        state_next = SETUP;
                        level_next = code;
                        tmo_next = 1'b0;
                    end
                end
            end

            SETUP: begin
                if (stop) begin
                    state_next = SHORT;
                    count_next = '0;
                    short_clocks_next = 11'(SHORT_MIN_CLOCKS);
                end else if (count == 11'(SETUP_CLOCKS - 1)) begin
                    state_next = STIM;
                    count_next = '0;
                end
            end

            STIM: begin
                if (stop || count == 11'(STIM_MAX_CLOCKS - 1)) begin
                    count_next = '0;
                    short_clocks_next = (count + 11'd1 > 11'(SHORT_MIN_CLOCKS))
                                      ? count + 11'd1 : 11'(SHORT_MIN_CLOCKS);
                    state_next = GAP;
                    // A timeout takes only the end of the gap, which holds the short open
                    // for the clock of the oen tail and one clock after it.
                    if (!stop) begin
                        count_next = 11'(GAP_CLOCKS - TIMEOUT_GAP_CLOCKS);
                        tmo_next = 1'b1;
                    end
                end
            end

            GAP: begin
                if (count == 11'(GAP_CLOCKS - 1)) begin
                    state_next = SHORT;
                    count_next = '0;
                end
            end

            SHORT: begin
                if (count == short_clocks - 11'd1) begin
                    state_next = IDLE;
                    count_next = '0;
                end
            end

            default: begin
                state_next = IDLE;
                count_next = '0;
            end
        endcase
    end

    // State and output registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            short_clocks <= '0;
            level <= '0;
            armed <= 1'b0;
            on <= '0;
            pre <= '0;
            oen <= 1'b0;
            shtn <= 1'b0;
            tmo <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            short_clocks <= short_clocks_next;
            level <= level_next;
            armed <= armed_next;
            on <= (state_next == STIM) ? thermometer(level_next) : 7'd0;
            pre <= (state_next == SETUP) ? level_next : 3'd0;
            // oen stays high for one clock after STIM
            oen <= state_next == STIM || state == STIM;
            // shtn rises on the last SETUP clock, one clock ahead of oen
            shtn <= state_next == STIM || state_next == GAP
                 || (state_next == SETUP && count_next == 11'(SETUP_CLOCKS - 1));
            tmo <= tmo_next;
        end
    end

endmodule

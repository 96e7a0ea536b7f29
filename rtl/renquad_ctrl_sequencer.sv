// Loop mode of the control logic: start-up wait, band probes and binary search.

`timescale 1ns / 1ps

module renquad_ctrl_sequencer (
    input  logic       clk_div,
    input  logic       reset_n,
    input  logic       wake_pending,
    input  logic       restart,            // waiting for the gate to drain the line
    input  logic       decision,
    input  logic       override,
    input  logic       restart_pending,
    input  logic [3:0] band_force,
    input  logic [5:0] fine_force,
    input  logic [3:0] band_code,
    input  logic [5:0] fine_code,
    input  logic       loss_of_lock,
    output logic [2:0] mode,
    output logic       tracking,           // mode is tracking
    output logic       tracking_step,      // decision acted on by the integrator
    output logic       load,               // codes taken from load_band and load_fine
    output logic       search_restart,     // search restarted from band 0 at this edge
    output logic [3:0] load_band,
    output logic [5:0] load_fine
);

    localparam logic [5:0] FINE_MAX     = 6'd63;
    localparam logic [3:0] BAND_MAX     = 4'd9;
    localparam logic [1:0] STARTUP_LAST = 2'd3;         // four cycles after reset

    // LOOP MODES
    localparam logic [2:0] MODE_START      = 3'd0;
    localparam logic [2:0] MODE_PROBE_LOW  = 3'd1;
    localparam logic [2:0] MODE_PROBE_HIGH = 3'd2;
    localparam logic [2:0] MODE_SEARCH     = 3'd3;
    localparam logic [2:0] MODE_TRACK      = 3'd4;

    logic [2:0] mode_next;
    logic [1:0] startup_count;
    logic [1:0] startup_next;
    logic [2:0] search_bit;
    logic [2:0] search_bit_next;
    logic [5:0] search_code;
    logic [5:0] search_code_next;

    assign tracking = mode == MODE_TRACK;

    // NEXT MODE AND CODE LOADS
    // The override is checked first, so it wins over start-up, search, tracking and the wake flag.
    // While restart is high nothing acts on a decision, because the edges that still come while
    // the gate drains the line saw the codes from before the restart.
    always_comb begin
        mode_next        = mode;
        startup_next     = startup_count;
        search_bit_next  = search_bit;
        search_code_next = search_code;
        tracking_step    = 1'b0;
        load             = 1'b0;
        search_restart   = 1'b0;
        load_band        = band_code;
        load_fine        = fine_code;

        if (override) begin
            mode_next = MODE_TRACK;
            load      = 1'b1;
            load_band = band_force;
            load_fine = fine_force;
        end else if (restart_pending) begin
            mode_next      = MODE_PROBE_LOW;
            load           = 1'b1;
            load_band      = '0;
            load_fine      = '0;
            search_restart = 1'b1;
        end else if (!wake_pending && !restart) begin
            case (mode)
                MODE_START:
                    if (startup_count == STARTUP_LAST) mode_next = MODE_PROBE_LOW;
                    else startup_next = startup_count + 2'd1;

                // code 0 of each band upward while the delay is short
                MODE_PROBE_LOW: begin
                    load = 1'b1;
                    if (decision || band_code == BAND_MAX) begin
                        mode_next = MODE_PROBE_HIGH;
                        load_fine = FINE_MAX;
                    end else begin
                        load_band = band_code + 4'd1;
                    end
                end

                // code 63, moving up while it is still short
                MODE_PROBE_HIGH: begin
                    load = 1'b1;
                    if (decision && band_code != BAND_MAX) begin
                        load_band = band_code + 4'd1;
                    end else begin
                        mode_next        = MODE_SEARCH;
                        search_bit_next  = 3'd5;
                        search_code_next = '0;
                        load_fine        = 6'd32;
                    end
                end

                // binary search, keeping each trial bit that still reads short
                MODE_SEARCH: begin
                    load = 1'b1;
                    if (decision) search_code_next = fine_code;
                    if (search_bit == 3'd0) begin
                        mode_next = MODE_TRACK;
                        load_fine = search_code_next;
                    end else begin
                        search_bit_next = search_bit - 3'd1;
                        load_fine = search_code_next | (6'd1 << (search_bit - 3'd1));
                    end
                end

                MODE_TRACK: begin
                    tracking_step = 1'b1;
                    if (loss_of_lock) begin
                        mode_next      = MODE_PROBE_LOW;
                        load           = 1'b1;
                        load_band      = '0;
                        load_fine      = '0;
                        search_restart = 1'b1;
                    end
                end

                default: begin
                    mode_next    = MODE_START;
                    startup_next = '0;
                end
            endcase
        end
    end

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            mode          <= MODE_START;
            startup_count <= '0;
            search_bit    <= '0;
            search_code   <= '0;
        end else begin
            mode          <= mode_next;
            startup_count <= startup_next;
            search_bit    <= search_bit_next;
            search_code   <= search_code_next;
        end

endmodule

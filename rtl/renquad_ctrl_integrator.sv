// Fine and band code integrator of the loop, with band moves at the ends of a band.

`timescale 1ns / 1ps

module renquad_ctrl_integrator (
    input  logic        clk_div,
    input  logic        reset_n,
    input  logic        decision,
    input  logic        tracking_step,
    input  logic        load,
    input  logic [3:0]  load_band,
    input  logic [5:0]  load_fine,
    input  logic [5:0]  restart_up_code,
    input  logic [5:0]  restart_down_code,
    output logic [5:0]  fine_code,
    output logic [3:0]  band_code,
    output logic        at_range_end,      // step pointing out of the whole range
    output logic        band_move,         // tracking step into the next band at this edge
    output logic [4:0]  move_entry,        // restart table entry of that move
    output logic [62:0] fine_therm,
    output logic [8:0]  band_therm
);

    localparam logic [5:0] FINE_MAX = 6'd63;
    localparam logic [3:0] BAND_MAX = 4'd9;

    // TRACKING STEP
    // at_range_end must not depend on load, because a load follows from loss of lock.
    logic [5:0] step_fine;
    logic [3:0] step_band;

    always_comb begin
        step_fine    = fine_code;
        step_band    = band_code;
        at_range_end = 1'b0;

        if (tracking_step) begin
            if (decision) begin
                if (fine_code != FINE_MAX) begin
                    step_fine = fine_code + 6'd1;
                end else if (band_code != BAND_MAX) begin
                    step_band = band_code + 4'd1;
                    step_fine = restart_up_code;
                end else begin
                    at_range_end = 1'b1;
                end
            end else begin
                if (fine_code != 6'd0) begin
                    step_fine = fine_code - 6'd1;
                end else if (band_code != 4'd0) begin
                    step_band = band_code - 4'd1;
                    step_fine = restart_down_code;
                end else begin
                    at_range_end = 1'b1;
                end
            end
        end
    end

    // BAND MOVE
    // A move up from band b uses entry b and a move down into band b uses entry 9 + b.
    assign band_move  = tracking_step && !load && step_band != band_code;
    assign move_entry = (step_band > band_code) ? {1'b0, band_code} : {1'b0, band_code} + 5'd8;

    // CODES
    // Thermometers are loaded from the next code so that they leave flops directly, which
    // keeps each tracking step to a single bit change on the line.
    logic [5:0] fine_next;
    logic [3:0] band_next;

    assign fine_next = load ? load_fine : step_fine;
    assign band_next = load ? load_band : step_band;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            fine_code  <= '0;
            band_code  <= '0;
            fine_therm <= '0;
            band_therm <= '0;
        end else begin
            fine_code <= fine_next;
            band_code <= band_next;
            for (int k = 0; k < 63; k++) fine_therm[k] <= (k < fine_next);
            for (int k = 0; k < 9; k++)  band_therm[k] <= (k < band_next);
        end

endmodule

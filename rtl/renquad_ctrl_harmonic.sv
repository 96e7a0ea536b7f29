// Harmonic check of the tracking loop, which finds the line holding two input periods.

`timescale 1ns / 1ps

module renquad_ctrl_harmonic (
    input  logic clk_div,
    input  logic reset_n,
    input  logic wake_pending,
    input  logic one_period,           // harmonic cell, asynchronous to clk_div
    input  logic tracking_step,
    input  logic clear_seen,
    output logic harmonic_loss,
    output logic harmonic_seen         // sticky, set by a harmonic restart
);

    localparam logic [1:0] HOLD_OFF_CYCLES = 2'd2;    // edges after the wake edge that are not checked
    localparam logic [1:0] ZERO_LAST       = 2'd3;    // 4 cycles reading two periods

    // SYNCHRONISER
    // The flops reset to one period, so nothing left over from before a reset can count.
    logic [1:0] one_period_sync;
    logic       two_periods;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) one_period_sync <= 2'b11;
        else          one_period_sync <= {one_period_sync[0], one_period};

    assign two_periods = !one_period_sync[1];

    // HOLD-OFF AFTER RESET AND WAKE
    // The first two edges after the wake edge read samples taken before standby and while the
    // line refilled.
    logic [1:0] hold_off;
    logic       checking;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n)              hold_off <= HOLD_OFF_CYCLES;
        else if (wake_pending)     hold_off <= HOLD_OFF_CYCLES;
        else if (hold_off != 2'd0) hold_off <= hold_off - 2'd1;

    assign checking = tracking_step && hold_off == 2'd0;

    // TWO-PERIOD COUNT
    logic [1:0] zero_count;

    assign harmonic_loss = checking && two_periods && zero_count == ZERO_LAST;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n)                                      zero_count <= '0;
        else if (checking && two_periods && !harmonic_loss) zero_count <= zero_count + 2'd1;
        else                                               zero_count <= '0;

    // STICKY FLAG
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n)           harmonic_seen <= 1'b0;
        else if (harmonic_loss) harmonic_seen <= 1'b1;
        else if (clear_seen)    harmonic_seen <= 1'b0;

endmodule

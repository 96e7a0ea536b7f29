// Reset synchronizer, wake flag and search restart request of the control logic.

`timescale 1ns / 1ps

module renquad_ctrl_reset (
    input  logic clk_div,
    input  logic rst_n,
    input  logic div_rst,
    input  logic search_restart,       // the search restarts at this edge
    output logic reset_n,
    output logic wake_pending,
    output logic restart              // to the gate, held until div_rst
);

    localparam logic [1:0] RESTART_WAIT_LAST = 2'd3;   // four edges with restart high

    // RESET SYNCHRONIZER
    logic [1:0] reset_sync;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // WAKE FLAG
    // div_rst is high while the divider is held, and clk_div is stopped then, so the flag is set
    // asynchronously and cleared by the first clk_div edge after the divider runs again. That
    // edge samples the decision register's reset value, which is ignored.
    always_ff @(posedge clk_div or posedge div_rst)
        if (div_rst) wake_pending <= 1'b1;
        else         wake_pending <= 1'b0;

    // RESTART REQUEST
    // The gate answers by stopping clk_div and pulsing div_rst, which clears the request. If
    // clk_div keeps running instead, the gate is not answering, so the request is dropped at the
    // fourth edge that finds it high and the search goes on without the clear. A stopped input
    // clock stops clk_div as well, and the request then waits for the gate.
    logic       restart_clear_n;
    logic [1:0] restart_wait;

    assign restart_clear_n = reset_n && !div_rst;

    always_ff @(posedge clk_div or negedge restart_clear_n)
        if (!restart_clear_n) begin
            restart      <= 1'b0;
            restart_wait <= '0;
        end else if (search_restart) begin
            restart      <= 1'b1;
            restart_wait <= '0;
        end else if (restart) begin
            restart      <= restart_wait != RESTART_WAIT_LAST;
            restart_wait <= restart_wait + 2'd1;
        end

endmodule

// Reset synchronizer and wake flag of the control logic.

`timescale 1ns / 1ps

module renquad_ctrl_reset (
    input  logic clk_div,
    input  logic rst_n,
    input  logic div_rst,
    output logic reset_n,
    output logic wake_pending
);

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

endmodule

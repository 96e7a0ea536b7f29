// Quadrature trim registers, stepped by the calibration and written through the register port.

`timescale 1ns / 1ps

module renquad_ctrl_trim (
    input  logic       clk_div,
    input  logic       reset_n,
    input  logic       trim_move,
    input  logic [1:0] trim_pair,
    input  logic       first_longer,
    input  logic [3:0] trim_write,
    input  logic [4:0] write_data,
    output logic       move_blocked,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3,
    output logic [4:0] trim4
);

    localparam logic [4:0] TRIM_RESET = 5'd16;
    localparam logic [4:0] TRIM_MAX   = 5'd31;

    logic [4:0] trims [4];
    logic [4:0] trims_next [4];
    logic [1:0] trim_a;
    logic [1:0] trim_b;

    assign trims[0] = trim1;
    assign trims[1] = trim2;
    assign trims[2] = trim3;
    assign trims[3] = trim4;
    assign trim_a   = trim_pair;                // pair 3 moves the tap between trim4 and trim1
    assign trim_b   = trim_pair + 2'd1;

    // A longer first spacing takes one code off the stage before the tap and puts one onto the
    // stage after it.
    assign move_blocked = first_longer ? (trims[trim_a] == 5'd0 || trims[trim_b] == TRIM_MAX)
                                       : (trims[trim_a] == TRIM_MAX || trims[trim_b] == 5'd0);

    // NEXT TRIMS
    // A register write wins over a calibration step on the same edge.
    always_comb begin
        for (int k = 0; k < 4; k++) trims_next[k] = trims[k];
        if (trim_move) begin
            if (first_longer) begin
                trims_next[trim_a] = trims[trim_a] - 5'd1;
                trims_next[trim_b] = trims[trim_b] + 5'd1;
            end else begin
                trims_next[trim_a] = trims[trim_a] + 5'd1;
                trims_next[trim_b] = trims[trim_b] - 5'd1;
            end
        end
        for (int k = 0; k < 4; k++)
            if (trim_write[k]) trims_next[k] = write_data;
    end

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            trim1 <= TRIM_RESET;
            trim2 <= TRIM_RESET;
            trim3 <= TRIM_RESET;
            trim4 <= TRIM_RESET;
        end else begin
            trim1 <= trims_next[0];
            trim2 <= trims_next[1];
            trim3 <= trims_next[2];
            trim4 <= trims_next[3];
        end

endmodule

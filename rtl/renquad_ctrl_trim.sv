// Out-buffer trim registers of clk0 to clk270, loaded by the calibration and the register port.

`timescale 1ns / 1ps

module renquad_ctrl_trim (
    input  logic       clk_div,
    input  logic       reset_n,
    input  logic       trim_load,
    input  logic [1:0] trim_edge,
    input  logic [4:0] trim_code,
    input  logic       trim_center,
    input  logic [3:0] trim_write,
    input  logic [4:0] write_data,
    output logic [4:0] trim0,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3
);

    localparam logic [4:0] TRIM_RESET = 5'd16;
    localparam int         TRIM_MAX   = 31;
    localparam int         TRIM_SUM   = 64;         // four trims at the middle code

    logic [4:0] trims [4];
    logic [4:0] loaded [4];
    logic [4:0] trims_next [4];

    assign trims[0] = trim0;
    assign trims[1] = trim1;
    assign trims[2] = trim2;
    assign trims[3] = trim3;

    // CALIBRATION LOAD
    always_comb
        for (int k = 0; k < 4; k++)
            loaded[k] = (trim_load && int'(trim_edge) == k) ? trim_code : trims[k];

    // CENTRING SHIFT
    // All four edges move by the same amount, so every spacing stays as it was. The shift is
    // limited so that no trim leaves its range.
    int sum;
    int lowest;
    int highest;
    int shift;

    always_comb begin
        sum     = 0;
        lowest  = TRIM_MAX;
        highest = 0;
        for (int k = 0; k < 4; k++) begin
            sum += int'(loaded[k]);
            if (int'(loaded[k]) < lowest)  lowest  = int'(loaded[k]);
            if (int'(loaded[k]) > highest) highest = int'(loaded[k]);
        end
        shift = (TRIM_SUM - sum + 2) >>> 2;
        if (shift > TRIM_MAX - highest) shift = TRIM_MAX - highest;
        if (shift < -lowest)            shift = -lowest;
        if (!trim_center)               shift = 0;
    end

    // NEXT TRIMS
    // A register write wins over the calibration on the same edge.
    always_comb
        for (int k = 0; k < 4; k++) begin
            trims_next[k] = 5'(int'(loaded[k]) + shift);
            if (trim_write[k]) trims_next[k] = write_data;
        end

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            trim0 <= TRIM_RESET;
            trim1 <= TRIM_RESET;
            trim2 <= TRIM_RESET;
            trim3 <= TRIM_RESET;
        end else begin
            trim0 <= trims_next[0];
            trim1 <= trims_next[1];
            trim2 <= trims_next[2];
            trim3 <= trims_next[3];
        end

endmodule

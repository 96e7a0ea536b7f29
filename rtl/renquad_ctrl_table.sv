// Restart table of the band moves, with its index register.

`timescale 1ns / 1ps

module renquad_ctrl_table (
    input  logic       clk_div,
    input  logic       reset_n,
    input  logic       index_write,
    input  logic       table_write,
    input  logic [5:0] write_data,
    input  logic [3:0] band_code,
    output logic [4:0] table_index,
    output logic [5:0] table_data,         // entry at table_index
    output logic [5:0] restart_up_code,    // entry for a move up from band_code
    output logic [5:0] restart_down_code   // entry for a move down into band_code
);

    localparam int         TABLE_SIZE   = 18;          // 9 moves up, then 9 moves down
    localparam logic [4:0] TABLE_LAST   = 5'd17;
    localparam logic [5:0] RESTART_UP   = 6'd15;        // band b+1 code that matches band b code 63
    localparam logic [5:0] RESTART_DOWN = 6'd48;        // band b code that matches band b+1 code 0

    logic [5:0] restart_table [TABLE_SIZE];

    // INDEX
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n)
            table_index <= '0;
        else if (index_write)
            table_index <= (write_data[4:0] > TABLE_LAST) ? TABLE_LAST : write_data[4:0];
        else if (table_write)
            table_index <= (table_index == TABLE_LAST) ? 5'd0 : table_index + 5'd1;

    // ENTRIES
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            for (int k = 0; k < TABLE_SIZE; k++)
                restart_table[k] <= (k < TABLE_SIZE / 2) ? RESTART_UP : RESTART_DOWN;
        end else if (table_write) begin
            restart_table[table_index] <= write_data[5:0];
        end

    // READ
    assign table_data        = restart_table[table_index];
    assign restart_up_code   = restart_table[{1'b0, band_code}];
    assign restart_down_code = restart_table[{1'b0, band_code} + 5'd8];

endmodule

// Restart table of the band moves, with its index register and the codes learned after moves out of a dither.

`timescale 1ns / 1ps

module renquad_ctrl_table (
    input  logic       clk_div,
    input  logic       reset_n,
    input  logic       index_write,
    input  logic       table_write,
    input  logic [5:0] write_data,
    input  logic [3:0] band_code,
    input  logic [5:0] fine_code,
    input  logic       decision,
    input  logic       tracking_step,
    input  logic       band_move,
    input  logic [4:0] move_entry,
    input  logic       learn_cancel,       // override, restart, loss of lock or wake at this edge
    output logic [4:0] table_index,
    output logic [5:0] table_data,         // entry at table_index
    output logic [5:0] restart_up_code,    // entry for a move up from band_code
    output logic [5:0] restart_down_code   // entry for a move down into band_code
);

    localparam int         TABLE_SIZE   = 18;          // 9 moves up, then 9 moves down
    localparam logic [4:0] TABLE_LAST   = 5'd17;
    localparam logic [5:0] RESTART_UP   = 6'd15;        // band b+1 code that matches band b code 63
    localparam logic [5:0] RESTART_DOWN = 6'd48;        // band b code that matches band b+1 code 0
    localparam logic [4:0] SETTLE_LAST  = 5'd31;        // 32 tracking cycles after a move

    logic [5:0] restart_table [TABLE_SIZE];

    // INDEX
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n)
            table_index <= '0;
        else if (index_write)
            table_index <= (write_data[4:0] > TABLE_LAST) ? TABLE_LAST : write_data[4:0];
        else if (table_write)
            table_index <= (table_index == TABLE_LAST) ? 5'd0 : table_index + 5'd1;

    // DECISIONS BEFORE A MOVE
    // A move teaches its entry only when a reversal came within the three tracking decisions
    // before it. A move reached by a walk (after a period step, a drift in standby or a rate
    // change) would settle past the equal-delay code by the rest of the walk.
    logic [3:0] history;               // last four tracking decisions, newest in bit 0
    logic [2:0] history_count;         // decisions held since the last cancel, up to 4
    logic       out_of_dither;

    assign out_of_dither = (history_count >= 3'd2 && history[0] != history[1])
                        || (history_count >= 3'd3 && history[1] != history[2])
                        || (history_count >= 3'd4 && history[2] != history[3]);

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            history       <= '0;
            history_count <= '0;
        end else if (learn_cancel) begin
            history_count <= '0;
        end else if (tracking_step) begin
            history       <= {history[2:0], decision};
            if (history_count != 3'd4) history_count <= history_count + 3'd1;
        end

    // SETTLING AFTER A BAND MOVE
    // The first decision after a move was made on the old band's code, so the reversal is looked
    // for from the second one on. At a reversal fine_code is the code the decision was made on,
    // one code either side of where the loop settles.
    logic       settling;
    logic       settle_seen;           // a decision on a code of the new band is held
    logic       settle_last;
    logic [4:0] settle_count;
    logic [4:0] settle_entry;
    logic       learn;

    assign learn = settling && tracking_step && settle_seen && decision != settle_last
                   && !band_move && !learn_cancel && !table_write;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            settling     <= 1'b0;
            settle_seen  <= 1'b0;
            settle_last  <= 1'b0;
            settle_count <= '0;
            settle_entry <= '0;
        end else if (learn_cancel || table_write || learn) begin
            settling     <= 1'b0;
        end else if (band_move) begin
            settling     <= out_of_dither;
            settle_seen  <= 1'b0;
            settle_count <= '0;
            settle_entry <= move_entry;
        end else if (settling && tracking_step) begin
            settle_seen  <= 1'b1;
            settle_last  <= decision;
            settle_count <= settle_count + 5'd1;
            if (settle_count == SETTLE_LAST) settling <= 1'b0;
        end

    // ENTRIES
    // A register write wins over a learned code and ends the settling.
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            for (int k = 0; k < TABLE_SIZE; k++)
                restart_table[k] <= (k < TABLE_SIZE / 2) ? RESTART_UP : RESTART_DOWN;
        end else if (table_write) begin
            restart_table[table_index] <= write_data[5:0];
        end else if (learn) begin
            restart_table[settle_entry] <= fine_code;
        end

    // READ
    assign table_data        = restart_table[table_index];
    assign restart_up_code   = restart_table[{1'b0, band_code}];
    assign restart_down_code = restart_table[{1'b0, band_code} + 5'd8];

endmodule

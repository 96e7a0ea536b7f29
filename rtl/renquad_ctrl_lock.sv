// Lock and loss-of-lock detection of the tracking loop.

`timescale 1ns / 1ps

module renquad_ctrl_lock (
    input  logic       clk_div,
    input  logic       reset_n,
    input  logic       wake_pending,
    input  logic       restart,
    input  logic       decision,
    input  logic       override,
    input  logic       restart_pending,
    input  logic       tracking,
    input  logic       tracking_step,
    input  logic       at_range_end,
    input  logic       harmonic_loss,
    output logic       loss_of_lock,
    output logic       locked,
    output logic [7:0] restart_count
);

    localparam logic [4:0] LOCK_REVERSALS = 5'd8;
    localparam logic [4:0] RANGE_END_LAST = 5'd31;      // 32 cycles at an end of the range

    // RANGE END COUNT
    logic [4:0] range_end_count;
    logic [4:0] range_end_next;
    logic       range_end_loss;

    assign range_end_loss = at_range_end && range_end_count == RANGE_END_LAST;
    assign loss_of_lock   = range_end_loss || harmonic_loss;

    always_comb
        if (override || restart_pending)        range_end_next = '0;
        else if (wake_pending || restart)       range_end_next = range_end_count;
        else if (at_range_end && !loss_of_lock) range_end_next = range_end_count + 5'd1;
        else                                    range_end_next = '0;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) range_end_count <= '0;
        else          range_end_count <= range_end_next;

    // LOSS OF LOCK COUNT
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n)                                  restart_count <= '0;
        else if (loss_of_lock && restart_count != 8'hff) restart_count <= restart_count + 8'd1;

    // LOCK DETECT
    // Only decisions acted on in tracking are counted. A band move keeps the flag, so
    // slewing never clears it.
    logic        decision_last;
    logic        history_valid;
    logic [15:0] reversal_history;
    logic [4:0]  reversal_count;
    logic        reversal;
    logic [4:0]  count_next;

    assign reversal   = history_valid && (decision != decision_last);
    assign count_next = reversal_count + {4'd0, reversal} - {4'd0, reversal_history[15]};

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            decision_last    <= 1'b0;
            history_valid    <= 1'b0;
            reversal_history <= '0;
            reversal_count   <= '0;
            locked           <= 1'b0;
        end else if (override || restart_pending || loss_of_lock || (!tracking && !wake_pending)) begin
            decision_last    <= 1'b0;
            history_valid    <= 1'b0;
            reversal_history <= '0;
            reversal_count   <= '0;
            locked           <= 1'b0;
        end else if (tracking_step) begin
            decision_last    <= decision;
            history_valid    <= 1'b1;
            reversal_history <= {reversal_history[14:0], reversal};
            reversal_count   <= count_next;
            if (count_next >= LOCK_REVERSALS) locked <= 1'b1;
        end

endmodule

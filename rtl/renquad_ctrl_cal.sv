// Quadrature trim calibration: sensor sequencing, chopped comparator count and trim steps.

`timescale 1ns / 1ps

module renquad_ctrl_cal (
    input  logic       clk_div,
    input  logic       reset_n,
    input  logic       wake_pending,
    input  logic       qcmp,
    input  logic       override,
    input  logic       restart_pending,
    input  logic       tracking,
    input  logic       locked,
    input  logic       cal_request,
    input  logic [7:0] cal_wait,
    input  logic       move_blocked,
    input  logic       probe_first_longer, // probe direction that leaves the pair 0 trims most room
    output logic       cal_start,
    output logic       calibrating,
    output logic [1:0] qsel,
    output logic       qswap,
    output logic       qen,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       move_apply,         // trim step of trim_pair at this edge
    output logic [1:0] trim_pair,
    output logic       first_longer        // direction of the trim step
);

    localparam logic [2:0] SAMPLE_LAST = 3'd7;          // eight comparator samples a swap setting
    localparam logic [4:0] SAMPLE_HALF = 5'd8;
    localparam logic [3:0] PASS_LAST   = 4'd15;         // sixteen passes at most
    localparam logic [3:0] PROBE_CODES = 4'd8;          // 22 ps, far beyond the comparator offset

    // CALIBRATION STEPS
    localparam logic [2:0] CAL_IDLE    = 3'd0;
    localparam logic [2:0] CAL_SELECT  = 3'd1;
    localparam logic [2:0] CAL_SETTLE  = 3'd2;
    localparam logic [2:0] CAL_SAMPLE  = 3'd3;
    localparam logic [2:0] CAL_RESTORE = 3'd4;

    // SEQUENCE
    // qen falls at the last sample of a half, qsel and qswap change one edge later, and qen
    // rises one edge after that, so the sensor's toggles never see a select change while enabled.
    logic [2:0] cal_state;
    logic [1:0] cal_pair;
    logic       cal_half;
    logic [7:0] cal_count;
    logic [4:0] cal_score;
    logic [1:0] turn_moves;                // 0, 1, or 2 for more than one
    logic       turn_first_longer;
    logic       pass_changed;
    logic [3:0] pass_count;
    logic       raw_high;                  // a sample of this decision read qcmp high
    logic       raw_low;
    logic       chop_seen;                 // a decision of this calibration followed the chop
    logic       probing;
    logic       probe_dir;
    logic [3:0] probe_count;
    logic       restore_fail;
    logic       restore_abort;

    logic [2:0] cal_state_next;
    logic [1:0] cal_pair_next;
    logic       cal_half_next;
    logic [7:0] cal_count_next;
    logic [4:0] cal_score_next;
    logic [1:0] turn_moves_next;
    logic       turn_first_next;
    logic       pass_changed_next;
    logic [3:0] pass_count_next;
    logic       raw_high_next;
    logic       raw_low_next;
    logic       chop_seen_next;
    logic       probing_next;
    logic       probe_dir_next;
    logic [3:0] probe_count_next;
    logic       restore_fail_next;
    logic       restore_abort_next;
    logic       qen_next;
    logic [1:0] qsel_next;
    logic       qswap_next;
    logic       cal_done_next;
    logic       cal_fail_next;

    logic       sample_first_longer;
    logic [4:0] score_total;
    logic       second_longer;
    logic       turn_over;
    logic       turn_changed;
    logic       cal_abort;
    logic [2:0] sample_index;
    logic       chop_followed;
    logic       score_first_longer;

    // chopping: with qswap high, path 1 carries the second spacing
    assign sample_index        = cal_count[2:0];
    assign sample_first_longer = cal_half ? !qcmp : qcmp;
    assign score_total   = cal_score + {4'd0, sample_first_longer};
    assign score_first_longer = score_total > SAMPLE_HALF;
    assign second_longer = score_total < SAMPLE_HALF;

    // A comparator that follows the chop reads both levels in a decision. Sixteen equal samples
    // come from a stuck comparator, but also from a good one whose offset exceeds the spacing
    // error, so they only count against the sensor after the probe below.
    assign chop_followed = (raw_high || qcmp) && (raw_low || !qcmp);

    // The probe and its undoing step pair 0 in a fixed direction rather than by the score.
    assign first_longer  = cal_state == CAL_RESTORE ? !probe_dir
                         : probing                  ? probe_dir
                         :                            score_first_longer;
    assign cal_abort     = override || restart_pending || !tracking;
    assign cal_start     = cal_state == CAL_IDLE && cal_request && !cal_abort && locked && !wake_pending;

    assign calibrating   = cal_state != CAL_IDLE;
    assign trim_pair     = cal_pair;

    always_comb begin
        cal_state_next    = cal_state;
        cal_pair_next     = cal_pair;
        cal_half_next     = cal_half;
        cal_count_next    = cal_count;
        cal_score_next    = cal_score;
        turn_moves_next   = turn_moves;
        turn_first_next   = turn_first_longer;
        pass_changed_next = pass_changed;
        pass_count_next   = pass_count;
        raw_high_next     = raw_high;
        raw_low_next      = raw_low;
        chop_seen_next    = chop_seen;
        probing_next      = probing;
        probe_dir_next    = probe_dir;
        probe_count_next  = probe_count;
        restore_fail_next = restore_fail;
        restore_abort_next = restore_abort;
        qen_next          = qen;
        qsel_next         = qsel;
        qswap_next        = qswap;
        cal_done_next     = cal_done;
        cal_fail_next     = cal_fail;
        move_apply        = 1'b0;
        turn_over         = 1'b0;
        turn_changed      = 1'b0;

        if (cal_state == CAL_RESTORE) begin
            // UNDO THE PROBE
            // Neither an abort nor a wake interrupts this, so the trims never keep a probe offset.
            if (probe_count != 4'd0) begin
                move_apply       = !move_blocked;
                probe_count_next = probe_count - 4'd1;
            end else begin
                probing_next   = 1'b0;
                cal_state_next = CAL_IDLE;
                if (!restore_abort) begin
                    cal_done_next = 1'b1;
                    cal_fail_next = restore_fail;
                end
            end
        end else if (cal_state != CAL_IDLE && cal_abort) begin
            cal_state_next     = probing ? CAL_RESTORE : CAL_IDLE;
            restore_abort_next = 1'b1;
            qen_next           = 1'b0;
        end else if (cal_state != CAL_IDLE && wake_pending) begin
            // restart the decision, because the filters drifted while clk_div was stopped
            cal_state_next = CAL_SELECT;
            cal_half_next  = 1'b0;
            cal_score_next = '0;
            raw_high_next  = 1'b0;
            raw_low_next   = 1'b0;
            qen_next       = 1'b0;
        end else begin
            case (cal_state)
                CAL_IDLE:
                    if (cal_start) begin
                        cal_state_next    = CAL_SELECT;
                        cal_pair_next     = 2'd0;
                        cal_half_next     = 1'b0;
                        cal_score_next    = '0;
                        turn_moves_next   = '0;
                        pass_changed_next = 1'b0;
                        pass_count_next   = '0;
                        raw_high_next     = 1'b0;
                        raw_low_next      = 1'b0;
                        chop_seen_next    = 1'b0;
                        probing_next      = 1'b0;
                        probe_count_next  = '0;
                        cal_done_next     = 1'b0;
                        cal_fail_next     = 1'b0;
                    end

                CAL_SELECT: begin
                    qsel_next      = cal_pair;
                    qswap_next     = cal_half;
                    cal_count_next = '0;
                    cal_state_next = CAL_SETTLE;
                end

                CAL_SETTLE: begin
                    qen_next = 1'b1;
                    if (cal_count == cal_wait) begin
                        cal_state_next = CAL_SAMPLE;
                        cal_count_next = '0;
                    end else begin
                        cal_count_next = cal_count + 8'd1;
                    end
                end

                CAL_SAMPLE: begin
                    cal_score_next = score_total;
                    cal_count_next = cal_count + 8'd1;
                    raw_high_next  = raw_high || qcmp;
                    raw_low_next   = raw_low || !qcmp;
                    if (sample_index == SAMPLE_LAST) begin
                        qen_next       = 1'b0;
                        cal_state_next = CAL_SELECT;
                        if (!cal_half) begin
                            cal_half_next = 1'b1;
                        end else begin
                            cal_half_next  = 1'b0;
                            cal_score_next = '0;
                            raw_high_next  = 1'b0;
                            raw_low_next   = 1'b0;
                            if (chop_followed) chop_seen_next = 1'b1;

                            // SENSOR PROBE
                            // Pair 0 is pushed one code a decision until the comparator follows
                            // the chop, and the pushes are then undone whatever the result.
                            if (probing) begin
                                if (chop_followed) begin
                                    restore_fail_next = 1'b0;
                                    cal_state_next    = CAL_RESTORE;
                                end else if (probe_count == PROBE_CODES || move_blocked) begin
                                    restore_fail_next = 1'b1;
                                    cal_state_next    = CAL_RESTORE;
                                end else begin
                                    move_apply       = 1'b1;
                                    probe_count_next = probe_count + 4'd1;
                                end
                            end else begin
                                // TRIM STEP
                                // A turn walks one tap until the comparator reverses. A reversal
                                // after a single move undoes that move, so a settled tap ends its
                                // turn unchanged and the passes can stop.
                                if (!first_longer && !second_longer) begin
                                    turn_over    = 1'b1;
                                    turn_changed = turn_moves != 2'd0;
                                end else if (turn_moves == 2'd0 || first_longer == turn_first_longer) begin
                                    if (move_blocked) begin
                                        cal_fail_next  = 1'b1;
                                        cal_done_next  = 1'b1;
                                        cal_state_next = CAL_IDLE;
                                    end else begin
                                        move_apply      = 1'b1;
                                        turn_first_next = first_longer;
                                        turn_moves_next = (turn_moves == 2'd0) ? 2'd1 : 2'd2;
                                    end
                                end else begin
                                    turn_over    = 1'b1;
                                    turn_changed = turn_moves == 2'd2;
                                    move_apply   = turn_moves == 2'd1 && !move_blocked;
                                end

                                if (turn_over) begin
                                    turn_moves_next = '0;
                                    if (turn_changed) pass_changed_next = 1'b1;
                                    if (cal_pair != 2'd3) begin
                                        cal_pair_next = cal_pair + 2'd1;
                                    end else if (!(pass_changed || turn_changed)) begin
                                        if (chop_seen || chop_followed) begin
                                            cal_done_next  = 1'b1;
                                            cal_state_next = CAL_IDLE;
                                        end else begin
                                            // no decision followed the chop, so probe the sensor
                                            probing_next       = 1'b1;
                                            probe_dir_next     = probe_first_longer;
                                            probe_count_next   = '0;
                                            restore_abort_next = 1'b0;
                                            cal_pair_next      = 2'd0;
                                        end
                                    end else if (pass_count == PASS_LAST) begin
                                        cal_fail_next  = 1'b1;
                                        cal_done_next  = 1'b1;
                                        cal_state_next = CAL_IDLE;
                                    end else begin
                                        cal_pair_next     = 2'd0;
                                        pass_changed_next = 1'b0;
                                        pass_count_next   = pass_count + 4'd1;
                                    end
                                end
                            end
                        end
                    end
                end

                default: cal_state_next = CAL_IDLE;
            endcase
        end
    end

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            cal_state         <= CAL_IDLE;
            cal_pair          <= '0;
            cal_half          <= 1'b0;
            cal_count         <= '0;
            cal_score         <= '0;
            turn_moves        <= '0;
            turn_first_longer <= 1'b0;
            pass_changed      <= 1'b0;
            pass_count        <= '0;
            raw_high          <= 1'b0;
            raw_low           <= 1'b0;
            chop_seen         <= 1'b0;
            probing           <= 1'b0;
            probe_dir         <= 1'b0;
            probe_count       <= '0;
            restore_fail      <= 1'b0;
            restore_abort     <= 1'b0;
            cal_done          <= 1'b0;
            cal_fail          <= 1'b0;
        end else begin
            cal_state         <= cal_state_next;
            cal_pair          <= cal_pair_next;
            cal_half          <= cal_half_next;
            cal_count         <= cal_count_next;
            cal_score         <= cal_score_next;
            turn_moves        <= turn_moves_next;
            turn_first_longer <= turn_first_next;
            pass_changed      <= pass_changed_next;
            pass_count        <= pass_count_next;
            raw_high          <= raw_high_next;
            raw_low           <= raw_low_next;
            chop_seen         <= chop_seen_next;
            probing           <= probing_next;
            probe_dir         <= probe_dir_next;
            probe_count       <= probe_count_next;
            restore_fail      <= restore_fail_next;
            restore_abort     <= restore_abort_next;
            cal_done          <= cal_done_next;
            cal_fail          <= cal_fail_next;
        end

    // SENSOR CONTROLS
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            qsel  <= 2'd0;
            qswap <= 1'b0;
            qen   <= 1'b0;
        end else begin
            qsel  <= qsel_next;
            qswap <= qswap_next;
            qen   <= qen_next;
        end

endmodule

// Quadrature trim calibration: sensor sequencing and the per-edge search for both chopped changes.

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
    input  logic [7:0] trim_step,          // one trim code in 0.1 ps
    input  logic [7:0] worst_offset,       // largest sensor path offset in 0.1 ps
    input  logic [4:0] trim0,
    input  logic [4:0] trim1,
    input  logic [4:0] trim2,
    input  logic [4:0] trim3,
    output logic       cal_start,
    output logic       calibrating,
    output logic [1:0] qsel,
    output logic       qswap,
    output logic       qen,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       trim_load,          // trim_edge takes trim_code at this edge
    output logic [1:0] trim_edge,
    output logic [4:0] trim_code,
    output logic       trim_center         // shift all four trims toward a mean of 16
);

    localparam logic [2:0] SAMPLE_LAST = 3'd7;          // eight comparator samples a half
    localparam logic [3:0] ONES_HALF   = 4'd4;
    localparam logic [3:0] PASS_LAST   = 4'd15;         // sixteen passes at most
    localparam logic [4:0] TRIM_MAX    = 5'd31;

    // CALIBRATION STEPS
    localparam logic [1:0] CAL_IDLE   = 2'd0;
    localparam logic [1:0] CAL_SELECT = 2'd1;
    localparam logic [1:0] CAL_SETTLE = 2'd2;
    localparam logic [1:0] CAL_SAMPLE = 2'd3;

    // SEQUENCE
    // qen falls at the last sample of a half, qsel and qswap change one edge later, and qen
    // rises one edge after that, so the sensor's toggles never see a select change while enabled.
    logic [1:0] cal_state;
    logic [1:0] cal_edge;
    logic [7:0] cal_count;
    logic [3:0] ones;                      // qcmp high among the samples of this half
    logic       walk_half;                 // qswap of the change being searched for
    logic       walk_moved;                // this walk has stepped the trim
    logic       walk_up;                   // direction of those steps
    logic       first_at_end;              // the swap-0 walk stopped at a trim end instead
    logic [5:0] first_x2;                  // twice the swap-0 change code, or twice that end code
    logic [4:0] start_code;                // trim of cal_edge when its turn began
    logic       pass_changed;
    logic       pass_blocked;
    logic [3:0] pass_count;

    logic [1:0] cal_state_next;
    logic [1:0] cal_edge_next;
    logic [7:0] cal_count_next;
    logic [3:0] ones_next;
    logic       walk_half_next;
    logic       walk_moved_next;
    logic       walk_up_next;
    logic       first_at_end_next;
    logic [5:0] first_x2_next;
    logic [4:0] start_code_next;
    logic       pass_changed_next;
    logic       pass_blocked_next;
    logic [3:0] pass_count_next;
    logic       qen_next;
    logic [1:0] qsel_next;
    logic       qswap_next;
    logic       cal_done_next;
    logic       cal_fail_next;

    logic       cal_abort;
    logic [4:0] code;
    logic [3:0] ones_total;
    logic       first_longer;
    logic       move_up;
    logic       at_end;
    logic [4:0] step_code;
    logic [5:0] change_x2;
    logic [5:0] distance_x2;
    logic [13:0] reach;
    logic [10:0] reach_limit;
    logic       beyond_probe;
    logic [6:0] middle_x4;
    logic [4:0] middle_low;
    logic [4:0] middle_code;
    logic [4:0] end_code;
    logic       sample_last;

    logic       turn_over;
    logic       turn_start;                // start_code is taken at this edge, after the centring
    logic       turn_blocked;
    logic [4:0] turn_code;

    assign cal_abort   = override || restart_pending || !tracking;
    assign cal_start   = cal_state == CAL_IDLE && cal_request && !cal_abort && locked && !wake_pending;
    assign calibrating = cal_state != CAL_IDLE;
    assign trim_edge   = cal_edge;

    always_comb
        case (cal_edge)
            2'd0:    code = trim0;
            2'd1:    code = trim1;
            2'd2:    code = trim2;
            default: code = trim3;
        endcase

    // HALF DECISION
    // qcmp is judged as a level before the chop is undone, and a 4 to 4 tie reads high in both
    // halves. With the loop dithering, four samples fall on each dither code, so the two changes
    // sit symmetrically about the mean of the two codes and the midpoint aims at that mean.
    assign ones_total   = ones + {3'd0, qcmp};
    assign first_longer = (ones_total >= ONES_HALF) ^ walk_half;
    assign move_up      = !first_longer;               // a later edge lengthens the first spacing
    assign at_end       = move_up ? code == TRIM_MAX : code == 5'd0;
    assign step_code    = move_up ? code + 5'd1 : code - 5'd1;
    assign change_x2    = walk_up ? {code, 1'b0} - 6'd1 : {code, 1'b0} + 6'd1;

    // SWAP-1 PROBE
    // The swap-1 walk stays within the worst path offset of the swap-0 change (or of the end
    // the swap-0 walk stopped at), with one and a half codes for the rounding of both changes.
    // A comparator that does not change inside that reach does not follow the chop.
    assign distance_x2  = {step_code, 1'b0} >= first_x2 ? {step_code, 1'b0} - first_x2
                                                        : first_x2 - {step_code, 1'b0};
    assign reach        = distance_x2 * trim_step;
    assign reach_limit  = {2'd0, worst_offset, 1'b0} + {3'd0, trim_step} + {2'd0, trim_step, 1'b0};
    assign beyond_probe = {3'd0, reach_limit} < reach;

    // MIDPOINT
    // A midpoint half way between two codes keeps whichever of them lies nearer the start code.
    // Rounding it always up would move every edge one code later each pass, and the centring
    // would take that back, so the passes would never end.
    assign middle_x4    = {1'b0, first_x2} + {1'b0, change_x2};
    assign middle_low   = middle_x4[6:2];
    assign middle_code  = (middle_x4[1] && start_code > middle_low) ? middle_low + 5'd1 : middle_low;
    assign end_code     = first_x2[5:1];
    assign sample_last  = cal_count[2:0] == SAMPLE_LAST;

    always_comb begin
        cal_state_next    = cal_state;
        cal_edge_next     = cal_edge;
        cal_count_next    = cal_count;
        ones_next         = ones;
        walk_half_next    = walk_half;
        walk_moved_next   = walk_moved;
        walk_up_next      = walk_up;
        first_at_end_next = first_at_end;
        first_x2_next     = first_x2;
        start_code_next   = start_code;
        pass_changed_next = pass_changed;
        pass_blocked_next = pass_blocked;
        pass_count_next   = pass_count;
        qen_next          = qen;
        qsel_next         = qsel;
        qswap_next        = qswap;
        cal_done_next     = cal_done;
        cal_fail_next     = cal_fail;
        trim_load         = 1'b0;
        trim_code         = code;
        trim_center       = 1'b0;
        turn_over         = 1'b0;
        turn_blocked      = 1'b0;
        turn_code         = code;

        if (cal_state != CAL_IDLE && cal_abort) begin
            // ABORT
            // The edge in its turn goes back to its start code, so no walk is left half done.
            cal_state_next = CAL_IDLE;
            qen_next       = 1'b0;
            trim_load      = 1'b1;
            trim_code      = turn_start ? code : start_code;
        end else if (cal_state != CAL_IDLE && wake_pending) begin
            // restart the half, because the filters drifted while clk_div was stopped
            cal_state_next = CAL_SELECT;
            ones_next      = '0;
            qen_next       = 1'b0;
        end else begin
            case (cal_state)
                CAL_IDLE:
                    if (cal_start) begin
                        cal_state_next    = CAL_SELECT;
                        cal_edge_next     = 2'd0;
                        ones_next         = '0;
                        walk_half_next    = 1'b0;
                        walk_moved_next   = 1'b0;
                        first_at_end_next = 1'b0;
                        start_code_next   = trim0;
                        pass_changed_next = 1'b0;
                        pass_blocked_next = 1'b0;
                        pass_count_next   = '0;
                        cal_done_next     = 1'b0;
                        cal_fail_next     = 1'b0;
                    end

                CAL_SELECT: begin
                    // pair p compares the spacings on either side of edge p + 1
                    qsel_next      = cal_edge - 2'd1;
                    qswap_next     = walk_half;
                    cal_count_next = '0;
                    ones_next      = '0;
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
                    ones_next      = ones_total;
                    cal_count_next = cal_count + 8'd1;
                    if (sample_last) begin
                        qen_next       = 1'b0;
                        cal_state_next = CAL_SELECT;

                        if (walk_moved && move_up != walk_up) begin
                            // CHANGE FOUND
                            if (!walk_half) begin
                                first_x2_next    = change_x2;
                                walk_half_next   = 1'b1;
                                walk_moved_next  = 1'b0;
                            end else begin
                                turn_over = 1'b1;
                                turn_code = first_at_end ? end_code : middle_code;
                            end
                        end else if (!walk_half) begin
                            // SWAP-0 WALK
                            if (at_end) begin
                                first_at_end_next = 1'b1;
                                first_x2_next     = {code, 1'b0};
                                walk_half_next    = 1'b1;
                                walk_moved_next   = 1'b0;
                            end else begin
                                trim_load       = 1'b1;
                                trim_code       = step_code;
                                walk_moved_next = 1'b1;
                                walk_up_next    = move_up;
                            end
                        end else begin
                            // SWAP-1 WALK
                            // An end reached after a swap-0 change within the probe is taken as
                            // the trim. Both halves asking past the same end block the edge.
                            if (at_end) begin
                                turn_over    = 1'b1;
                                turn_blocked = first_at_end;
                                turn_code    = code;
                            end else if (beyond_probe) begin
                                trim_load      = 1'b1;
                                trim_code      = start_code;
                                cal_fail_next  = 1'b1;
                                cal_done_next  = 1'b1;
                                cal_state_next = CAL_IDLE;
                            end else begin
                                trim_load       = 1'b1;
                                trim_code       = step_code;
                                walk_moved_next = 1'b1;
                                walk_up_next    = move_up;
                            end
                        end

                        if (turn_over) begin
                            // NEXT EDGE OR PASS
                            trim_load         = 1'b1;
                            trim_code         = turn_code;
                            walk_half_next    = 1'b0;
                            walk_moved_next   = 1'b0;
                            first_at_end_next = 1'b0;
                            cal_edge_next     = cal_edge + 2'd1;
                            if (turn_code != start_code) pass_changed_next = 1'b1;
                            if (turn_blocked) pass_blocked_next = 1'b1;

                            if (cal_edge == 2'd3) begin
                                trim_center       = 1'b1;
                                pass_changed_next = 1'b0;
                                pass_blocked_next = 1'b0;
                                pass_count_next   = pass_count + 4'd1;
                                if (!(pass_changed || turn_code != start_code)) begin
                                    cal_done_next  = 1'b1;
                                    cal_fail_next  = pass_blocked || turn_blocked;
                                    cal_state_next = CAL_IDLE;
                                end else if (pass_count == PASS_LAST) begin
                                    cal_done_next  = 1'b1;
                                    cal_fail_next  = 1'b1;
                                    cal_state_next = CAL_IDLE;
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
            cal_state    <= CAL_IDLE;
            cal_edge     <= '0;
            cal_count    <= '0;
            ones         <= '0;
            walk_half    <= 1'b0;
            walk_moved   <= 1'b0;
            walk_up      <= 1'b0;
            first_at_end <= 1'b0;
            first_x2     <= '0;
            start_code   <= 5'd16;
            pass_changed <= 1'b0;
            pass_blocked <= 1'b0;
            pass_count   <= '0;
            turn_start   <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            cal_state    <= cal_state_next;
            cal_edge     <= cal_edge_next;
            cal_count    <= cal_count_next;
            ones         <= ones_next;
            walk_half    <= walk_half_next;
            walk_moved   <= walk_moved_next;
            walk_up      <= walk_up_next;
            first_at_end <= first_at_end_next;
            first_x2     <= first_x2_next;
            start_code   <= turn_start ? code : start_code_next;
            pass_changed <= pass_changed_next;
            pass_blocked <= pass_blocked_next;
            pass_count   <= pass_count_next;
            turn_start   <= turn_over;
            cal_done     <= cal_done_next;
            cal_fail     <= cal_fail_next;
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

// Quadrature trim cases of renquad_ctrl in Icarus against a simple sensor model, one case a run (+case=NAME).

`timescale 1ns / 1ps

module cal_tb;

    localparam real PERIOD = 10.0;
    localparam real TRIM_PS = 1.5;         // sampler edge moved by one trim code
    localparam int  SETTLE_STROBES = 30;   // filter settling after qen rises

    localparam logic [3:0] ADDR_CTRL     = 4'd0;
    localparam logic [3:0] ADDR_BAND     = 4'd1;
    localparam logic [3:0] ADDR_FINE     = 4'd2;
    localparam logic [3:0] ADDR_STATUS   = 4'd3;
    localparam logic [3:0] ADDR_TRIM0    = 4'd6;
    localparam logic [3:0] ADDR_CAL_WAIT = 4'd12;
    localparam logic [3:0] ADDR_TRIM_STEP  = 4'd14;
    localparam logic [3:0] ADDR_CAL_OFFSET = 4'd15;

    logic        clk_enable = 1'b1;
    logic        clk_div = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_rst = 1'b1;
    logic        one_period = 1'b1;
    logic        decision = 1'b0;
    logic        qcmp = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;

    logic [7:0]  reg_rdata;
    logic [62:0] fine_therm;
    logic [8:0]  band_therm;
    logic [4:0]  trim0, trim1, trim2, trim3;
    logic [1:0]  qsel;
    logic        qswap, qen, restart, locked, cal_done, cal_fail;

    renquad_ctrl dut (.*);

    always #(PERIOD / 2) if (clk_enable) clk_div = ~clk_div;

    int errors = 0;

    task automatic fail(input string what);
        errors++;
        $display("cal_tb error at %0t: %s", $time, what);
    endtask

    // SPACING MODEL
    // Sampler edge k sits edge_error[k] from 90k degrees, and its trim moves it by TRIM_PS a code.
    // The loop code does not move and is not modelled.
    real edge_error [4];

    function automatic real edge_at(input int index);
        logic [4:0] trim;
        case (index % 4)
            0:       trim = trim0;
            1:       trim = trim1;
            2:       trim = trim2;
            default: trim = trim3;
        endcase
        return edge_error[index % 4] + TRIM_PS * (int'(trim) - 16);
    endfunction

    function automatic real spacing(input int index);
        return 312.5 + edge_at(index + 1) - edge_at(index);
    endfunction

    // SENSOR MODEL
    // Path 1 carries the first spacing of the pair with qswap low and the second with qswap high.
    // The comparator fires on clk_div while qen is high, reads path 1 plus an offset against
    // path 2 with seeded noise, and gives a random answer until the filters have settled. A
    // stuck comparator holds qcmp at stuck_level whatever qen does.
    real offset_ps = 1.5;
    real noise_ps = 0.5;
    int  seed = 11;
    int  strobes = 0;
    int  stuck_level = -1;

    function automatic real normal_ps(input real sigma);
        return sigma * $dist_normal(seed, 0, 1000) / 1000.0;
    endfunction

    always @(posedge clk_div) begin
        if (qen) begin
            real first;
            real second;
            real path1;
            real path2;
            bit  answer;
            strobes++;
            first  = spacing(qsel);
            second = spacing((qsel + 1) % 4);
            path1  = qswap ? second : first;
            path2  = qswap ? first : second;
            if (strobes > SETTLE_STROBES) answer = path1 + offset_ps + normal_ps(noise_ps) > path2;
            else                          answer = $random(seed) & 1;
            if (stuck_level >= 0)         answer = stuck_level[0];
            #2.5 qcmp = answer;
        end else begin
            strobes = 0;
        end
    end

    initial begin
        #1;
        if (stuck_level >= 0) qcmp = stuck_level[0];
    end

    // SENSOR PROTOCOL
    // qsel and qswap may change only while qen is low and never on the edge where it rises.
    logic [1:0] qsel_last;
    logic       qswap_last;
    logic       qen_last;
    int         qen_rises = 0;

    always @(posedge clk_div) begin
        qsel_last  = qsel;
        qswap_last = qswap;
        qen_last   = qen;
        #1;
        if ((qsel != qsel_last || qswap != qswap_last) && (qen_last || qen))
            fail("qsel or qswap changed with qen high");
        if (qen && !qen_last) qen_rises++;
        if ($isunknown(qsel) || $isunknown(qswap) || $isunknown(qen) || $isunknown(cal_done)
            || $isunknown(cal_fail) || $isunknown(trim0) || $isunknown(trim1) || $isunknown(trim2)
            || $isunknown(trim3))
            fail("unknown calibration output");
    end

    // LOOP
    // Alternating decisions keep the loop locked at the forced code, and steady ones keep it
    // slewing without lock.
    bit alternate = 1'b1;

    always @(negedge clk_div) decision = alternate ? !decision : 1'b1;

    task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
        @(negedge clk_div);
        reg_we = 1'b1;
        reg_addr = addr;
        reg_wdata = data;
        @(posedge clk_div);
        #1 reg_we = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
        @(negedge clk_div);
        reg_addr = addr;
        @(posedge clk_div);
        #1 data = reg_rdata;
    endtask

    task automatic start_forced;
        repeat (3) @(posedge clk_div);
        @(negedge clk_div);
        rst_n = 1'b1;
        div_rst = 1'b0;
        repeat (2) @(posedge clk_div);
        write_reg(ADDR_BAND, 8'd4);
        write_reg(ADDR_FINE, 8'd30);
        write_reg(ADDR_CTRL, 8'd1);
        write_reg(ADDR_CTRL, 8'd0);
    endtask

    task automatic start_locked;
        start_forced();
        repeat (20) @(posedge clk_div);
        if (!locked) fail("loop not locked before calibration");
    endtask

    task automatic wait_done(input int cycle_limit, output int cycles);
        cycles = 0;
        while (!cal_done && cycles < cycle_limit) begin
            @(posedge clk_div);
            cycles++;
        end
        #1;
    endtask

    function automatic real worst_spacing_error();
        real worst = 0.0;
        for (int k = 0; k < 4; k++) begin
            real error = spacing(k) - 312.5;
            if (error < 0.0) error = -error;
            if (error > worst) worst = error;
        end
        return worst;
    endfunction

    task automatic report(input int cycles);
        $display("cal_tb cycles %0d qen_rises %0d trims %0d %0d %0d %0d spacing_ps %.1f %.1f %.1f %.1f done %0d fail %0d",
                 cycles, qen_rises, trim0, trim1, trim2, trim3,
                 spacing(0), spacing(1), spacing(2), spacing(3), cal_done, cal_fail);
    endtask

    function automatic int trim_sum();
        return int'(trim0) + int'(trim1) + int'(trim2) + int'(trim3);
    endfunction

    task automatic expect_clean(input string what);
        if (!cal_done || cal_fail) fail($sformatf("%s did not finish cleanly", what));
        if (worst_spacing_error() > 2.0 * TRIM_PS)
            fail($sformatf("%s: a spacing is %.1f ps from 312.5 ps after trim", what, worst_spacing_error()));
        if (trim_sum() < 62 || trim_sum() > 66) fail($sformatf("%s: trims sum to %0d, not centred", what, trim_sum()));
        if (!locked) fail($sformatf("lock lost during %s", what));
        if (qen) fail($sformatf("qen left high after %s", what));
    endtask

    // CASES
    task automatic case_converge;
        logic [7:0] status;
        int cycles;
        edge_error = '{0.0, 9.0, 3.0, 7.2};
        start_locked();

        // nothing happens before the request
        repeat (100) @(posedge clk_div);
        if (qen_rises != 0 || cal_done) fail("calibration ran without a request");

        // reg_rdata shows the state before the edge, so STATUS is read one edge after the start
        write_reg(ADDR_CTRL, 8'h02);
        @(posedge clk_div);
        read_reg(ADDR_STATUS, status);
        if (!status[3]) fail("STATUS does not show the calibration running");
        wait_done(40000, cycles);
        report(cycles);
        expect_clean("calibration");

        // A second request on settled trims ends within two passes and moves no trim by more
        // than a code.
        begin
            logic [4:0] settled [4];
            settled = '{trim0, trim1, trim2, trim3};
            write_reg(ADDR_CTRL, 8'h02);
            repeat (2) @(posedge clk_div);
            if (cal_done) fail("cal_done not cleared by a new request");
            wait_done(40000, cycles);
            report(cycles);
            expect_clean("second calibration");
            if (int'(trim0) - int'(settled[0]) > 1 || int'(settled[0]) - int'(trim0) > 1
                || int'(trim1) - int'(settled[1]) > 1 || int'(settled[1]) - int'(trim1) > 1
                || int'(trim2) - int'(settled[2]) > 1 || int'(settled[2]) - int'(trim2) > 1
                || int'(trim3) - int'(settled[3]) > 1 || int'(settled[3]) - int'(trim3) > 1)
                fail("second calibration moved a settled trim by more than one code");
            if (cycles > 2 * 4 * 7 * 42) fail($sformatf("second calibration took %0d cycles", cycles));
        end
    endtask

    // clk90 is 50 ps late, 37.5 ps from the mean of the four edges, beyond the 24 ps a trim reaches.
    // Its blocked moves must not stop the other edges.
    task automatic case_cannot_succeed;
        int cycles;
        int fine_before;
        int moved = 0;
        edge_error = '{0.0, 50.0, 0.0, 0.0};
        start_locked();
        write_reg(ADDR_CTRL, 8'h02);
        wait_done(40000, cycles);
        report(cycles);
        if (!cal_done || !cal_fail) fail("an impossible calibration did not set cal_fail");
        if (trim1 != 5'd0) fail("cal_fail with clk90's trim off its end");
        if (trim0 != 5'd16) moved++;
        if (trim2 != 5'd16) moved++;
        if (trim3 != 5'd16) moved++;
        if (moved < 2) fail($sformatf("only %0d other trims moved", moved));
        if (!locked) fail("lock lost with cal_fail");
        if (qen) fail("qen left high after cal_fail");

        // the loop keeps tracking
        fine_before = 0;
        for (int k = 0; k < 63; k++) fine_before += fine_therm[k];
        @(posedge clk_div);
        #1 begin
            int fine_after = 0;
            for (int k = 0; k < 63; k++) fine_after += fine_therm[k];
            if (fine_after == fine_before) fail("loop stopped tracking after cal_fail");
        end
    endtask

    // The wait register sets the qen high time before the first sample. With 8 cycles the
    // sensor model is not settled and answers at random.
    task automatic case_wait;
        logic [7:0] value;
        int high_cycles = 0;
        edge_error = '{0.0, 0.0, 0.0, 0.0};
        start_locked();
        read_reg(ADDR_CAL_WAIT, value);
        if (value != 8'd32) fail($sformatf("CAL_WAIT resets to %0d", value));
        read_reg(ADDR_TRIM_STEP, value);
        if (value != 8'd15) fail($sformatf("TRIM_STEP resets to %0d", value));
        read_reg(ADDR_CAL_OFFSET, value);
        if (value != 8'd109) fail($sformatf("CAL_OFFSET resets to %0d", value));
        write_reg(ADDR_CAL_WAIT, 8'd40);
        write_reg(ADDR_CTRL, 8'h02);
        @(posedge qen);
        while (qen) begin
            @(posedge clk_div);
            #1 high_cycles++;
        end
        $display("cal_tb qen_high_cycles %0d", high_cycles);
        if (high_cycles != 40 + 8) fail($sformatf("qen high for %0d cycles with CAL_WAIT 40", high_cycles));

        // an override aborts the calibration and drops qen at the next edge
        @(posedge qen);
        repeat (5) @(posedge clk_div);
        write_reg(ADDR_CTRL, 8'h01);
        @(posedge clk_div);
        #1 if (qen) fail("qen still high one edge after the override");
        repeat (50) @(posedge clk_div);
        if (qen || cal_done) fail("calibration continued under the override");
    endtask

    // A request waits for lock, a wake restarts the half in progress, and a search restart
    // stops the calibration.
    task automatic case_sequence;
        logic [7:0] value;
        logic [1:0] pair;
        int cycles;
        edge_error = '{0.0, 3.0, 0.0, 2.0};
        alternate = 1'b0;
        start_forced();
        write_reg(ADDR_CTRL, 8'h02);
        repeat (100) @(posedge clk_div);
        if (qen_rises != 0 || locked) fail("calibration started without lock");
        read_reg(ADDR_CTRL, value);
        if (value != 8'h02) fail($sformatf("CTRL reads %h with a request pending", value));
        alternate = 1'b1;
        @(posedge qen);
        if (!locked) fail("calibration started before lock");
        if (qsel != 2'd3 || qswap) fail($sformatf("first half on pair %0d swap %0d, not pair 3 swap 0", qsel, qswap));

        // standby halfway through the wait
        repeat (15) @(posedge clk_div);
        pair = qsel;
        @(negedge clk_div);
        clk_enable = 1'b0;
        #(2 * PERIOD) div_rst = 1'b1;
        #(4 * PERIOD) div_rst = 1'b0;
        #(2 * PERIOD) clk_enable = 1'b1;
        @(posedge clk_div);
        #1 if (qen) fail("qen still high after the first edge after wake");
        if (qsel != pair || qswap) fail("the wake changed the pair");
        wait_done(40000, cycles);
        report(cycles);
        expect_clean("calibration with a wake");

        // restart during a calibration
        edge_error = '{0.0, 6.0, 0.0, 5.0};
        write_reg(ADDR_CTRL, 8'h02);
        @(posedge qen);
        repeat (10) @(posedge clk_div);
        write_reg(ADDR_CTRL, 8'h04);
        @(posedge clk_div);
        #1 if (qen) fail("qen still high one edge after the restart");
        read_reg(ADDR_STATUS, value);
        if (value[3:1] != 3'b000) fail($sformatf("STATUS %h after the restart stopped the calibration", value));
    endtask

    // A stuck comparator walks the swap-0 half of clk0 to a trim end and the swap-1 half back
    // from it. The swap-1 half never changes within the probe, 8 codes at 1.5 ps a code and
    // 10.9 ps of worst offset, so cal_fail is set and clk0's trim is put back.
    task automatic case_stuck(input int level);
        int cycles;
        int fine_before;
        int end_code;
        int reach = 0;
        bit at_end = 1'b0;
        edge_error = '{0.0, 3.0, 0.0, 2.0};
        stuck_level = level;
        end_code = level ? 0 : 31;
        start_locked();
        write_reg(ADDR_CTRL, 8'h02);
        cycles = 0;
        while (!cal_done && cycles < 40000) begin
            @(posedge clk_div);
            #1 if (!cal_done) begin
                if (int'(trim0) == end_code) at_end = 1'b1;
                if (at_end && (int'(trim0) - end_code > reach || end_code - int'(trim0) > reach))
                    reach = int'(trim0) > end_code ? int'(trim0) - end_code : end_code - int'(trim0);
            end
            cycles++;
        end
        report(cycles);
        $display("cal_tb probe_reach %0d", reach);
        if (!cal_done || !cal_fail) fail($sformatf("comparator stuck at %0d did not set cal_fail", level));
        if ({trim0, trim1, trim2, trim3} != {4{5'd16}}) fail("trims not restored after cal_fail");
        if (!at_end || reach != 8) fail($sformatf("the probe reached %0d codes back from the end", reach));
        if (!locked) fail("lock lost with cal_fail");
        if (qen) fail("qen left high after cal_fail");

        // the loop keeps tracking
        fine_before = 0;
        for (int k = 0; k < 63; k++) fine_before += fine_therm[k];
        @(posedge clk_div);
        #1 begin
            int fine_after = 0;
            for (int k = 0; k < 63; k++) fine_after += fine_therm[k];
            if (fine_after == fine_before) fail("loop stopped tracking after cal_fail");
        end

        // a second request fails in the same way, and a doubled step halves the probe
        write_reg(ADDR_TRIM_STEP, 8'd30);
        write_reg(ADDR_CTRL, 8'h02);
        repeat (2) @(posedge clk_div);
        if (cal_done || cal_fail) fail("flags not cleared by a new request");
        reach = 0;
        at_end = 1'b0;
        cycles = 0;
        while (!cal_done && cycles < 40000) begin
            @(posedge clk_div);
            #1 if (!cal_done) begin
                if (int'(trim0) == end_code) at_end = 1'b1;
                if (at_end && (int'(trim0) - end_code > reach || end_code - int'(trim0) > reach))
                    reach = int'(trim0) > end_code ? int'(trim0) - end_code : end_code - int'(trim0);
            end
            cycles++;
        end
        $display("cal_tb probe_reach %0d", reach);
        if (!cal_done || !cal_fail) fail("second calibration with a stuck comparator did not fail");
        if (reach != 5) fail($sformatf("at 3 ps a code the probe reached %0d codes, not 5", reach));
    endtask

    // Equal spacings leave the comparator inside its offset at the middle codes. The two changes
    // lie either side of 16, so the calibration ends clean with the trims where they were.
    task automatic case_balanced;
        int cycles;
        edge_error = '{0.0, 0.0, 0.0, 0.0};
        start_locked();
        write_reg(ADDR_CTRL, 8'h02);
        wait_done(40000, cycles);
        report(cycles);
        expect_clean("calibration of a balanced sensor");
        if ({trim0, trim1, trim2, trim3} != {4{5'd16}}) fail("balanced sensor left with moved trims");
    endtask

    // A 7 ps path offset on a part within 3 ps of quadrature: a count over both halves would
    // sit in its dead zone, while the midpoint of the two changes cancels the offset.
    task automatic case_offset;
        int cycles;
        edge_error = '{0.0, 2.5, 0.5, 3.0};
        offset_ps = 7.0;
        start_locked();
        write_reg(ADDR_CTRL, 8'h02);
        wait_done(40000, cycles);
        report(cycles);
        expect_clean("calibration with a 7 ps path offset");
    endtask

    // clk90 needs exactly the top code once the mean is centred, and the far change of its
    // swap-1 half lies past that end. The end is taken without a block.
    task automatic case_end_code;
        int cycles;
        edge_error = '{0.0, -30.0, 0.0, 0.0};
        offset_ps = 7.0;
        start_locked();
        write_reg(ADDR_CTRL, 8'h02);
        wait_done(40000, cycles);
        report(cycles);
        expect_clean("calibration to a trim end");
        if (trim1 != 5'd31) fail($sformatf("clk90's trim ends at %0d, not 31", trim1));
    endtask

    // An override during a walk puts the edge back to the code it had when its turn began, and
    // the calibration goes idle with both flags clear.
    task automatic case_abort;
        logic [7:0] status;
        edge_error = '{0.0, 3.0, 0.0, 2.0};
        stuck_level = 1;
        start_locked();
        write_reg(ADDR_TRIM0, 8'd12);
        write_reg(ADDR_CTRL, 8'h02);
        for (int cycle = 0; cycle < 5000 && trim0 > 5'd9; cycle++) @(posedge clk_div);
        #1 if (trim0 != 5'd9) fail($sformatf("the walk moved clk0's trim to %0d", trim0));
        write_reg(ADDR_CTRL, 8'h01);
        @(posedge clk_div);
        #1 if (qen) fail("qen still high one edge after the override");
        repeat (10) @(posedge clk_div);
        #1 if (trim0 != 5'd12) fail($sformatf("the abort left clk0's trim at %0d", trim0));
        read_reg(ADDR_STATUS, status);
        if (status[3:1] != 3'b000) fail($sformatf("STATUS %h after the override stopped the walk", status));
        repeat (50) @(posedge clk_div);
        if (qen || cal_done || trim0 != 5'd12) fail("calibration continued under the override");
    endtask

    logic [8 * 16 - 1:0] name = "none";

    initial begin
        void'($value$plusargs("case=%s", name));
        if (name == "converge")            case_converge();
        else if (name == "cannot_succeed") case_cannot_succeed();
        else if (name == "wait")           case_wait();
        else if (name == "sequence")       case_sequence();
        else if (name == "stuck_low")      case_stuck(0);
        else if (name == "stuck_high")     case_stuck(1);
        else if (name == "balanced")       case_balanced();
        else if (name == "offset")         case_offset();
        else if (name == "end_code")       case_end_code();
        else if (name == "abort")          case_abort();
        else fail($sformatf("unknown case %0s", name));

        // REPORT
        $display("cal_tb case %0s", name);
        $display("cal_tb errors %0d", errors);
        if (errors == 0) $display("cal_tb result PASS");
        else $display("cal_tb result FAIL");
        $finish;
    end

endmodule

// Quadrature trim cases of renquad_ctrl in Icarus against a simple sensor model, one case a run (+case=NAME).

`timescale 1ns / 1ps

module cal_tb;

    localparam real PERIOD = 10.0;
    localparam real TRIM_PS = 1.4;         // spacing moved by one trim code
    localparam int  SETTLE_STROBES = 30;   // filter settling after qen rises

    localparam logic [3:0] ADDR_CTRL     = 4'd0;
    localparam logic [3:0] ADDR_BAND     = 4'd1;
    localparam logic [3:0] ADDR_FINE     = 4'd2;
    localparam logic [3:0] ADDR_STATUS   = 4'd3;
    localparam logic [3:0] ADDR_TRIM1    = 4'd6;
    localparam logic [3:0] ADDR_TRIM2    = 4'd7;
    localparam logic [3:0] ADDR_CAL_WAIT = 4'd12;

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
    logic [4:0]  trim1, trim2, trim3, trim4;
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
    // Stage k sets spacing k, and a trim code adds TRIM_PS to it. Zero-sum trims keep the
    // total, so the loop code does not move and is not modelled.
    real stage_error [4];

    function automatic real spacing(input int index);
        logic [4:0] trim;
        case (index)
            0:       trim = trim1;
            1:       trim = trim2;
            2:       trim = trim3;
            default: trim = trim4;
        endcase
        return 312.5 + stage_error[index] + TRIM_PS * (int'(trim) - 16);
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
            || $isunknown(cal_fail) || $isunknown(trim1) || $isunknown(trim2) || $isunknown(trim3)
            || $isunknown(trim4))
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
                 cycles, qen_rises, trim1, trim2, trim3, trim4,
                 spacing(0), spacing(1), spacing(2), spacing(3), cal_done, cal_fail);
    endtask

    // CASES
    task automatic case_converge;
        logic [7:0] status;
        int cycles;
        stage_error = '{9.0, -6.0, 4.2, -7.2};
        start_locked();

        // nothing happens before the request
        repeat (100) @(posedge clk_div);
        if (qen_rises != 0 || cal_done) fail("calibration ran without a request");

        // reg_rdata shows the state before the edge, so STATUS is read one edge after the start
        write_reg(ADDR_CTRL, 8'h02);
        @(posedge clk_div);
        read_reg(ADDR_STATUS, status);
        if (!status[3]) fail("STATUS does not show the calibration running");
        wait_done(20000, cycles);
        report(cycles);
        if (!cal_done || cal_fail) fail("calibration did not finish cleanly");
        if (int'(trim1) + int'(trim2) + int'(trim3) + int'(trim4) != 64) fail("trims are not zero-sum");
        if (worst_spacing_error() > offset_ps + 1.5 * TRIM_PS)
            fail($sformatf("a spacing is %.1f ps from 312.5 ps after trim", worst_spacing_error()));
        if (!locked) fail("lock lost during calibration");
        if (qen) fail("qen left high after calibration");

        // A second request on settled trims ends after one pass with no change.
        begin
            logic [19:0] settled;
            settled = {trim1, trim2, trim3, trim4};
            write_reg(ADDR_CTRL, 8'h02);
            repeat (2) @(posedge clk_div);
            if (cal_done) fail("cal_done not cleared by a new request");
            wait_done(20000, cycles);
            report(cycles);
            if (!cal_done || cal_fail) fail("second calibration did not finish cleanly");
            if (settled != {trim1, trim2, trim3, trim4}) fail("second calibration moved a settled trim");
            if (cycles > 8 * 2 * 90 + 10) fail($sformatf("second calibration took %0d cycles", cycles));
        end
    endtask

    // The first spacing is longer than the trim range can take out.
    task automatic case_cannot_succeed;
        int cycles;
        int fine_before;
        stage_error = '{40.0, -14.0, -14.0, -12.0};
        start_locked();
        write_reg(ADDR_CTRL, 8'h02);
        wait_done(40000, cycles);
        report(cycles);
        if (!cal_done || !cal_fail) fail("an impossible calibration did not set cal_fail");
        if (trim1 != 5'd0 && trim2 != 5'd31 && trim4 != 5'd31) fail("cal_fail with no trim at its end");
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
        logic [7:0] wait_cycles;
        int high_cycles = 0;
        stage_error = '{0.0, 0.0, 0.0, 0.0};
        start_locked();
        read_reg(ADDR_CAL_WAIT, wait_cycles);
        if (wait_cycles != 8'd32) fail($sformatf("CAL_WAIT resets to %0d", wait_cycles));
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

    // A request waits for lock, a wake restarts the decision in progress, and a search restart
    // stops the calibration.
    task automatic case_sequence;
        logic [7:0] value;
        int cycles;
        stage_error = '{3.0, -3.0, 2.0, -2.0};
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

        // standby halfway through the wait
        repeat (15) @(posedge clk_div);
        @(negedge clk_div);
        clk_enable = 1'b0;
        #(2 * PERIOD) div_rst = 1'b1;
        #(4 * PERIOD) div_rst = 1'b0;
        #(2 * PERIOD) clk_enable = 1'b1;
        @(posedge clk_div);
        #1 if (qen) fail("qen still high after the first edge after wake");
        if (qsel != 2'd0 || qswap) fail("the wake changed the pair");
        wait_done(20000, cycles);
        report(cycles);
        if (!cal_done || cal_fail) fail("calibration with a wake did not finish cleanly");
        if (worst_spacing_error() > offset_ps + 1.5 * TRIM_PS)
            fail($sformatf("a spacing is %.1f ps from 312.5 ps after trim", worst_spacing_error()));

        // restart during a calibration
        stage_error = '{6.0, -6.0, 5.0, -5.0};
        write_reg(ADDR_CTRL, 8'h02);
        @(posedge qen);
        repeat (10) @(posedge clk_div);
        write_reg(ADDR_CTRL, 8'h04);
        @(posedge clk_div);
        #1 if (qen) fail("qen still high one edge after the restart");
        read_reg(ADDR_STATUS, value);
        if (value[3:1] != 3'b000) fail($sformatf("STATUS %h after the restart stopped the calibration", value));
    endtask

    // Every decision of a stuck comparator ties. The logic must then push pair 0 and, when the
    // comparator still does not follow the chop, set cal_fail and put the trims back.
    task automatic case_stuck(input int level);
        int cycles;
        int fine_before;
        int trim1_lowest = 16;
        int trim1_highest = 16;
        stage_error = '{3.0, -3.0, 2.0, -2.0};
        stuck_level = level;
        start_locked();
        write_reg(ADDR_CTRL, 8'h02);
        cycles = 0;
        while (!cal_done && cycles < 20000) begin
            @(posedge clk_div);
            #1 begin
                if (int'(trim1) < trim1_lowest) trim1_lowest = int'(trim1);
                if (int'(trim1) > trim1_highest) trim1_highest = int'(trim1);
            end
            cycles++;
        end
        report(cycles);
        $display("cal_tb trim1_range %0d %0d", trim1_lowest, trim1_highest);
        if (!cal_done || !cal_fail) fail($sformatf("comparator stuck at %0d did not set cal_fail", level));
        if ({trim1, trim2, trim3, trim4} != {4{5'd16}}) fail("trims not restored after cal_fail");
        if (trim1_highest - trim1_lowest != 8) fail("the sensor probe did not move pair 0 by 8 codes");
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

        // a second request fails in the same way
        write_reg(ADDR_CTRL, 8'h02);
        repeat (2) @(posedge clk_div);
        if (cal_done || cal_fail) fail("flags not cleared by a new request");
        wait_done(20000, cycles);
        if (!cal_done || !cal_fail) fail("second calibration with a stuck comparator did not fail");
    endtask

    // Equal spacings leave a good comparator inside its offset, so every sample reads 1. The
    // probe must find that it follows the chop, and the calibration must end clean.
    task automatic case_balanced;
        int cycles;
        stage_error = '{0.0, 0.0, 0.0, 0.0};
        start_locked();
        write_reg(ADDR_CTRL, 8'h02);
        wait_done(20000, cycles);
        report(cycles);
        if (!cal_done || cal_fail) fail("calibration of a balanced sensor did not finish cleanly");
        if ({trim1, trim2, trim3, trim4} != {4{5'd16}}) fail("balanced sensor left with moved trims");
        if (qen) fail("qen left high after calibration");
    endtask

    // With trim2 above trim1 the probe takes its codes from trim2. An override stops the probe,
    // and its moves are undone before the calibration goes idle with both flags clear.
    task automatic case_probe_abort;
        logic [7:0] status;
        stage_error = '{3.0, -3.0, 2.0, -2.0};
        stuck_level = 1;
        start_locked();
        write_reg(ADDR_TRIM1, 8'd12);
        write_reg(ADDR_TRIM2, 8'd20);
        write_reg(ADDR_CTRL, 8'h02);
        for (int cycle = 0; cycle < 5000 && trim1 > 5'd9 && trim2 > 5'd17; cycle++) @(posedge clk_div);
        #1 if (trim1 != 5'd15 || trim2 != 5'd17)
            fail($sformatf("probe moved the trims to %0d %0d", trim1, trim2));
        write_reg(ADDR_CTRL, 8'h01);
        @(posedge clk_div);
        #1 if (qen) fail("qen still high one edge after the override");
        repeat (10) @(posedge clk_div);
        #1 if (trim1 != 5'd12 || trim2 != 5'd20) fail($sformatf("probe left trims at %0d %0d", trim1, trim2));
        read_reg(ADDR_STATUS, status);
        if (status[3:1] != 3'b000) fail($sformatf("STATUS %h after the override stopped the probe", status));
        repeat (50) @(posedge clk_div);
        if (qen || cal_done || trim1 != 5'd12 || trim2 != 5'd20) fail("calibration continued under the override");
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
        else if (name == "probe_abort")    case_probe_abort();
        else fail($sformatf("unknown case %0s", name));

        // REPORT
        $display("cal_tb case %0s", name);
        $display("cal_tb errors %0d", errors);
        if (errors == 0) $display("cal_tb result PASS");
        else $display("cal_tb result FAIL");
        $finish;
    end

endmodule

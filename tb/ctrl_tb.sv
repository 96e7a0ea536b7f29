// Loop-control cases of renquad_ctrl in Icarus against a simple line and detector model, one case a run (+case=NAME).

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 10.0;

    // Model line: band b code c gives BASE * RATIO^b * (1 + RANGE * c / 63). With RANGE 0.28 the
    // ratio puts band b+1 code 0 on band b code 48, so the default restart codes fit.
    localparam real BASE  = 1.0;
    localparam real RATIO = 1.2133;
    localparam real RANGE = 0.28;

    localparam logic [3:0] ADDR_CTRL      = 4'd0;
    localparam logic [3:0] ADDR_BAND      = 4'd1;
    localparam logic [3:0] ADDR_FINE      = 4'd2;
    localparam logic [3:0] ADDR_STATUS    = 4'd3;
    localparam logic [3:0] ADDR_TABLE_INDEX = 4'd10;
    localparam logic [3:0] ADDR_TABLE_DATA  = 4'd11;
    localparam logic [3:0] ADDR_RESTARTS  = 4'd13;

    localparam logic [7:0] CTRL_HARMONIC_CLEAR = 8'h08;

    localparam int MODE_PROBE_LOW = 1;
    localparam int MODE_TRACK     = 4;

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
    int edges = 0;

    always @(posedge clk_div) edges++;

    // GATE MODEL
    // In receiver cycles of PERIOD / 8 from the clk_div edge that raises restart: the last pulse
    // enters the line at 2, div_rst is high from 11 to 13 and the first pulse passes at 16. clk_div
    // falls as usual and skips its next rise, so the next edge is the wake edge 16 cycles after the
    // restart edge. gate_on low leaves restart unanswered.
    bit  gate_on = 1'b1;
    int  gate_sequences = 0;
    int  restart_edges = 0;

    always @(posedge restart)
        if (gate_on) begin
            gate_sequences++;
            #(PERIOD / 2 + 1) clk_enable = 1'b0;
            #(11 * PERIOD / 8 - PERIOD / 2 - 1);
            div_rst = 1'b1;
            one_period = 1'b1;
            decision = 1'b0;
            #(2 * PERIOD / 8) div_rst = 1'b0;
            clk_enable = 1'b1;
        end

    always @(posedge clk_div) if (restart) restart_edges++;

    task automatic fail(input string what);
        errors++;
        $display("ctrl_tb error at edge %0d: %s", edges, what);
    endtask

    // CODE READ-BACK
    function automatic int therm_count(input logic [62:0] bits, input int width);
        int count = 0;
        for (int k = 0; k < width; k++) count += bits[k];
        return count;
    endfunction

    function automatic bit therm_valid(input logic [62:0] bits, input int width);
        for (int k = 1; k < width; k++) if (bits[k] && !bits[k - 1]) return 1'b0;
        return !$isunknown(bits);
    endfunction

    function automatic int fine_code();
        return therm_count(fine_therm, 63);
    endfunction

    function automatic int band_code();
        return therm_count({54'd0, band_therm}, 9);
    endfunction

    always @(posedge clk_div) begin
        #1;
        if (!therm_valid(fine_therm, 63)) fail($sformatf("fine_therm not a thermometer: %h", fine_therm));
        if (!therm_valid({54'd0, band_therm}, 9)) fail($sformatf("band_therm not a thermometer: %h", band_therm));
    end

    // LINE AND DETECTOR MODEL
    // The detector samples tap360 on the tap0 edge, so it reads high ("increase") when the
    // delay modulo the period falls in the last (1 - duty) of it.
    real period_ns = 2.0;
    real duty = 0.5;
    bit  model_on = 1'b0;

    function automatic real line_delay(input int band, input int fine);
        return BASE * (RATIO ** band) * (1.0 + RANGE * fine / 63.0);
    endfunction

    function automatic bit model_decision(input int band, input int fine);
        real delay = line_delay(band, fine);
        real phase = delay - period_ns * $floor(delay / period_ns);
        return phase > (1.0 - duty) * period_ns;
    endfunction

    // The harmonic cell reads 1 for an odd count of tap0 rising edges in flight at the tap0 falling edge.
    function automatic bit model_one_period(input int band, input int fine);
        real in_flight = $ceil((line_delay(band, fine) - duty * period_ns) / period_ns);
        return in_flight > 0.5 && (int'(in_flight) % 2) == 1;
    endfunction

    always @(negedge clk_div)
        if (model_on) begin
            decision = model_decision(band_code(), fine_code());
            one_period = model_one_period(band_code(), fine_code());
        end

    // BUS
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

    task automatic reset_dut;
        rst_n = 1'b0;
        div_rst = 1'b1;
        repeat (3) @(posedge clk_div);
        @(negedge clk_div);
        rst_n = 1'b1;
        div_rst = 1'b0;
    endtask

    // Decisions are applied after the falling edge, half a cycle before the edge that uses them.
    task automatic next_edge(input bit level);
        @(negedge clk_div);
        decision = level;
        @(posedge clk_div);
        #1;
    endtask

    task automatic force_codes(input int band, input int fine);
        write_reg(ADDR_BAND, band[7:0]);
        write_reg(ADDR_FINE, fine[7:0]);
        write_reg(ADDR_CTRL, 8'd1);
        write_reg(ADDR_CTRL, 8'd0);
        if (band_code() != band || fine_code() != fine)
            fail($sformatf("override gave band %0d code %0d, not %0d %0d", band_code(), fine_code(), band, fine));
    endtask

    task automatic check_mode(input int expected, input string where);
        logic [7:0] status;
        read_reg(ADDR_STATUS, status);
        if (status[6:4] != expected[2:0]) fail($sformatf("%s: mode %0d, not %0d", where, status[6:4], expected));
    endtask

    // CASES
    // Override as the loop bench uses it: writes from the first active edge after reset.
    task automatic case_override;
        int fine;
        reset_dut();
        repeat (2) @(posedge clk_div);
        write_reg(ADDR_BAND, 8'd6);
        write_reg(ADDR_FINE, 8'd20);
        write_reg(ADDR_CTRL, 8'd1);
        @(posedge clk_div);
        #1 if (band_code() != 6 || fine_code() != 20)
            fail($sformatf("forced codes not loaded: band %0d code %0d", band_code(), fine_code()));

        // decisions are ignored and BAND follows at the next edge while the override is set
        for (int k = 0; k < 5; k++) next_edge(k[0]);
        write_reg(ADDR_BAND, 8'd3);
        @(posedge clk_div);
        #1 if (band_code() != 3 || fine_code() != 20)
            fail($sformatf("override did not follow BAND: band %0d code %0d", band_code(), fine_code()));
        if (qen || cal_done || cal_fail) fail("calibration outputs moved under the override");

        // release: first step at the edge after the clearing write, from the forced code
        @(negedge clk_div);
        reg_we = 1'b1;
        reg_addr = ADDR_CTRL;
        reg_wdata = 8'd0;
        decision = 1'b1;
        @(posedge clk_div);
        #1 reg_we = 1'b0;
        if (fine_code() != 20) fail($sformatf("code moved on the clearing write: %0d", fine_code()));
        fine = 20;
        for (int k = 0; k < 12; k++) begin
            bit level = (k < 4) ? 1'b1 : k[0];
            next_edge(level);
            fine += level ? 1 : -1;
            if (fine_code() != fine || band_code() != 3)
                fail($sformatf("after release step %0d: band %0d code %0d, expected 3 %0d", k, band_code(), fine_code(), fine));
            if (locked != (k == 11)) fail($sformatf("locked is %0d after release step %0d", locked, k));
        end
        check_mode(MODE_TRACK, "after release");
        if (qen) fail("qen rose in the loop bench sequence");
    endtask

    // One-cycle latency: each step follows the decision applied just before its edge.
    task automatic case_latency;
        logic [15:0] lfsr = 16'hace1;
        int fine;
        reset_dut();
        repeat (2) @(posedge clk_div);
        force_codes(2, 32);
        fine = 32;
        for (int k = 0; k < 60; k++) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            next_edge(lfsr[0]);
            fine += lfsr[0] ? 1 : -1;
            if (fine_code() != fine) fail($sformatf("step %0d: code %0d, expected %0d", k, fine_code(), fine));
        end
    endtask

    // Eight reversals in sixteen tracking cycles set the flag, seven do not.
    task automatic case_lock;
        // every third decision reverses: 6 reversals in 16 cycles at most
        reset_dut();
        repeat (2) @(posedge clk_div);
        force_codes(4, 30);
        for (int k = 0; k < 48; k++) begin
            next_edge((k / 3) % 2 == 1);
            if (locked) fail("locked with a reversal every third cycle");
        end

        // 1100 repeated: 8 reversals in 16 cycles once the window is full
        force_codes(4, 30);
        for (int k = 0; k < 18; k++) begin
            next_edge((k / 2) % 2 == 0);
            if (k < 16 && locked) fail($sformatf("locked after %0d cycles of 1100", k + 1));
        end
        if (!locked) fail("not locked after 18 cycles of 1100");

        // alternating: the ninth decision makes the eighth reversal
        force_codes(4, 30);
        for (int k = 0; k < 9; k++) begin
            if (locked) fail($sformatf("locked after %0d alternating decisions", k));
            next_edge(k[0]);
        end
        if (!locked) fail("not locked after nine alternating decisions");

        // slewing and a band move keep the flag
        for (int k = 0; k < 50; k++) begin
            next_edge(1'b1);
            if (!locked) fail($sformatf("lock dropped after %0d equal decisions", k + 1));
        end
        if (band_code() != 5 || fine_code() != 30)
            fail($sformatf("walk ended at band %0d code %0d, not 5 30", band_code(), fine_code()));
    endtask

    // Loss of lock only after 32 outward decisions at either end of the whole range.
    task automatic range_end(input int band, input int fine, input bit level);
        int inward = level ? fine - 1 : fine + 1;
        force_codes(band, fine);
        for (int k = 0; k < 20; k++) next_edge(level);
        next_edge(!level);
        next_edge(level);
        for (int k = 0; k < 31; k++) next_edge(level);
        next_edge(!level);
        if (band_code() != band || fine_code() != inward)
            fail($sformatf("31 outward decisions left band %0d code %0d", band_code(), fine_code()));

        // the 32nd outward decision restarts at band 0 code 0, the wake edge after the gate's
        // div_rst is ignored, and the probe then moves up
        force_codes(band, fine);
        for (int k = 0; k < 32; k++) next_edge(level);
        if (band_code() != 0 || fine_code() != 0) fail("search did not restart at band 0 code 0");
        next_edge(1'b0);
        if (band_code() != 0 || fine_code() != 0) fail("the wake edge after the restart moved the code");
        next_edge(1'b0);
        if (band_code() != 1 || fine_code() != 0) fail("no band probe after the restart");
    endtask

    task automatic case_range_end;
        logic [7:0] restarts;
        reset_dut();
        repeat (2) @(posedge clk_div);
        range_end(0, 0, 1'b0);
        range_end(9, 63, 1'b1);

        // the restart bit restarts the search but is not counted as loss of lock
        force_codes(5, 40);
        write_reg(ADDR_CTRL, 8'h04);
        @(posedge clk_div);
        #1 if (band_code() != 0 || fine_code() != 0) fail("the restart bit did not restart the search");
        read_reg(ADDR_RESTARTS, restarts);
        if (restarts != 8'd2) fail($sformatf("%0d restarts counted, not 2", restarts));

        // a long walk through the bands never restarts
        force_codes(0, 0);
        for (int k = 0; k < 200; k++) next_edge(1'b1);
        read_reg(ADDR_RESTARTS, restarts);
        if (restarts != 8'd2) fail("a walk counted as loss of lock");
    endtask

    // Band moves restart at the table's codes, written through the register port.
    task automatic case_table;
        logic [7:0] value;
        reset_dut();
        repeat (2) @(posedge clk_div);
        write_reg(ADDR_TABLE_INDEX, 8'd3);
        write_reg(ADDR_TABLE_DATA, 8'd20);
        read_reg(ADDR_TABLE_INDEX, value);
        if (value != 8'd4) fail($sformatf("TABLE_INDEX is %0d after a data write, not 4", value));
        write_reg(ADDR_TABLE_INDEX, 8'd12);
        write_reg(ADDR_TABLE_DATA, 8'd40);
        write_reg(ADDR_TABLE_INDEX, 8'd3);
        read_reg(ADDR_TABLE_DATA, value);
        if (value != 8'd20) fail($sformatf("entry 3 reads %0d, not 20", value));
        write_reg(ADDR_TABLE_INDEX, 8'd4);
        read_reg(ADDR_TABLE_DATA, value);
        if (value != 8'd15) fail($sformatf("entry 4 reads %0d, not the default 15", value));

        force_codes(3, 62);
        next_edge(1'b1);
        next_edge(1'b1);
        if (band_code() != 4 || fine_code() != 20) fail($sformatf("move up gave band %0d code %0d", band_code(), fine_code()));
        force_codes(4, 1);
        next_edge(1'b0);
        next_edge(1'b0);
        if (band_code() != 3 || fine_code() != 40) fail($sformatf("move down gave band %0d code %0d", band_code(), fine_code()));
        force_codes(5, 0);
        next_edge(1'b0);
        if (band_code() != 4 || fine_code() != 48) fail($sformatf("default move down gave band %0d code %0d", band_code(), fine_code()));
    endtask

    // Band search and tracking on the model, from reset.
    task automatic acquire(input real period, input real duty_cycle, input int cycle_limit);
        int cycles = 0;
        real error;
        period_ns = period;
        duty = duty_cycle;
        model_on = 1'b1;
        reset_dut();
        while (!locked && cycles < cycle_limit) begin
            @(posedge clk_div);
            cycles++;
        end
        repeat (20) @(posedge clk_div);
        #1;
        error = line_delay(band_code(), fine_code()) - period;
        $display("ctrl_tb acquire period %.3f duty %.2f locked %0d cycles %0d band %0d code %0d error_ps %.1f",
                 period, duty_cycle, locked, cycles, band_code(), fine_code(), 1000.0 * error);
        if (!locked) fail($sformatf("no lock at %.3f ns within %0d cycles", period, cycle_limit));
        if (error > 0.03 * period || error < -0.03 * period)
            fail($sformatf("locked %.0f ps away from one period at %.3f ns", 1000.0 * error, period));
        model_on = 1'b0;
    endtask

    task automatic case_search;
        acquire(1.25, 0.5, 150);
        acquire(1.8, 0.4, 150);
        acquire(2.5, 0.6, 150);
        acquire(4.0, 0.5, 150);
        acquire(6.5, 0.5, 150);
    endtask

    // A period change walks the code across a band without loss of lock.
    task automatic case_walk;
        logic [7:0] restarts;
        int cycles = 0;
        acquire(2.55, 0.5, 150);
        period_ns = 2.9;
        model_on = 1'b1;
        repeat (80) begin
            @(posedge clk_div);
            #1 if (!locked) fail("lock dropped during the walk");
        end
        read_reg(ADDR_RESTARTS, restarts);
        if (restarts != 8'd0) fail("the walk restarted the search");
        if (line_delay(band_code(), fine_code()) - period_ns > 0.03 * period_ns
            || line_delay(band_code(), fine_code()) - period_ns < -0.03 * period_ns)
            fail($sformatf("walk ended at band %0d code %0d", band_code(), fine_code()));
        model_on = 1'b0;
    endtask

    // The first decision after a wake is ignored and the codes are kept.
    task automatic case_wake;
        int band;
        int fine;
        reset_dut();
        repeat (2) @(posedge clk_div);
        force_codes(5, 40);
        for (int k = 0; k < 12; k++) next_edge(k[0]);
        if (!locked) fail("not locked before standby");
        band = band_code();
        fine = fine_code();

        @(negedge clk_div);
        clk_enable = 1'b0;
        #(3 * PERIOD) div_rst = 1'b1;
        #(5 * PERIOD) div_rst = 1'b0;
        decision = !decision;
        #(2 * PERIOD) clk_enable = 1'b1;
        @(posedge clk_div);
        #1 if (band_code() != band || fine_code() != fine) fail("the first decision after wake moved the code");
        if (!locked) fail("lock flag lost in standby");
        next_edge(1'b1);
        if (fine_code() != fine + 1) fail("no step at the second edge after wake");
        next_edge(1'b0);
        if (fine_code() != fine) fail("no step at the third edge after wake");
    endtask

    // The harmonic check restarts the search after four two-period samples in a row in tracking.
    task automatic expect_codes(input int band, input int fine, input string where);
        if (band_code() != band || fine_code() != fine)
            fail($sformatf("%s: band %0d code %0d, not %0d %0d", where, band_code(), fine_code(), band, fine));
    endtask

    task automatic case_harmonic;
        logic [7:0] value;
        int cycles = 0;

        // a sample reaches the count two edges after it is driven, so four zeros driven before
        // edges k to k + 3 restart the search at edge k + 5 and three zeros never do
        reset_dut();
        repeat (2) @(posedge clk_div);
        force_codes(4, 30);
        for (int k = 0; k < 8; k++) begin
            one_period = !(k < 3);
            next_edge(k[0]);
        end
        for (int k = 0; k < 4; k++) next_edge(k[0]);
        expect_codes(4, 30, "three two-period samples");
        read_reg(ADDR_RESTARTS, value);
        if (value != 8'd0) fail($sformatf("%0d restarts after three two-period samples", value));
        read_reg(ADDR_STATUS, value);
        if (value[7]) fail("harmonic flag set after three two-period samples");

        force_codes(4, 30);
        one_period = 1'b0;
        for (int k = 0; k < 5; k++) next_edge(k[0]);
        expect_codes(4, 29, "one edge before the harmonic restart");
        next_edge(1'b0);
        expect_codes(0, 0, "harmonic restart");
        if (locked) fail("locked after the harmonic restart");

        // the search that follows ignores the check
        for (int k = 0; k < 12; k++) next_edge(1'b0);
        read_reg(ADDR_RESTARTS, value);
        if (value != 8'd1) fail($sformatf("%0d restarts after one harmonic restart", value));
        read_reg(ADDR_STATUS, value);
        if (!value[7]) fail("harmonic flag not set after the restart");
        write_reg(ADDR_CTRL, CTRL_HARMONIC_CLEAR);
        read_reg(ADDR_STATUS, value);
        if (value[7]) fail("harmonic flag not cleared by CTRL bit 3");

        // the override holds the check off
        one_period = 1'b0;
        write_reg(ADDR_BAND, 8'd4);
        write_reg(ADDR_FINE, 8'd30);
        write_reg(ADDR_CTRL, 8'd1);
        for (int k = 0; k < 8; k++) next_edge(1'b1);
        expect_codes(4, 30, "two-period samples under the override");
        read_reg(ADDR_RESTARTS, value);
        if (value != 8'd1) fail("the check ran under the override");
        one_period = 1'b1;
        repeat (2) @(posedge clk_div);
        write_reg(ADDR_CTRL, 8'd0);

        // after a wake the first two edges are not checked
        force_codes(5, 40);
        for (int k = 0; k < 12; k++) next_edge(k[0]);
        if (!locked) fail("not locked before standby");
        @(negedge clk_div);
        clk_enable = 1'b0;
        #(3 * PERIOD) div_rst = 1'b1;
        one_period = 1'b0;
        #(5 * PERIOD) div_rst = 1'b0;
        #(2 * PERIOD) clk_enable = 1'b1;
        @(posedge clk_div);
        for (int k = 0; k < 5; k++) next_edge(k[0]);
        expect_codes(5, 39, "five edges after wake");
        next_edge(1'b0);
        expect_codes(0, 0, "harmonic restart six edges after wake");
        one_period = 1'b1;

        // a 400 to 800 MHz rate change leaves the line at two periods, and the search then finds one
        acquire(2.5, 0.5, 150);
        period_ns = 1.25;
        model_on = 1'b1;
        while (cycles < 200 && !(locked && line_delay(band_code(), fine_code()) < 1.5)) begin
            @(posedge clk_div);
            cycles++;
        end
        repeat (20) @(posedge clk_div);
        #1 if (!locked || line_delay(band_code(), fine_code()) - period_ns > 0.03 * period_ns
               || line_delay(band_code(), fine_code()) - period_ns < -0.03 * period_ns)
            fail($sformatf("rate change ended at band %0d code %0d, locked %0d", band_code(), fine_code(), locked));
        model_on = 1'b0;
        read_reg(ADDR_RESTARTS, value);
        if (value != 8'd1) fail($sformatf("%0d restarts for one rate change", value));
        $display("ctrl_tb harmonic rate change relocked in %0d cycles at band %0d code %0d",
                 cycles, band_code(), fine_code());
    endtask

    // A restart is requested with the search restart, holds the codes until div_rst clears it, and
    // is dropped after four edges that find it unanswered.
    task automatic case_restart;
        logic [7:0] value;
        int sequences;
        reset_dut();
        if (restart !== 1'b0) fail("restart is not 0 after reset");
        repeat (2) @(posedge clk_div);

        // unanswered
        gate_on = 1'b0;
        force_codes(0, 0);
        for (int k = 0; k < 32; k++) begin
            if (restart) fail("restart raised before loss of lock");
            next_edge(1'b0);
        end
        if (!restart) fail("restart not raised at loss of lock");
        expect_codes(0, 0, "loss of lock");
        for (int k = 1; k <= 4; k++) begin
            next_edge(1'b1);
            expect_codes(0, 0, $sformatf("edge %0d with restart held", k));
            if (restart != (k < 4)) fail($sformatf("restart is %0d after %0d held edges", restart, k));
        end
        next_edge(1'b1);
        expect_codes(0, 63, "first edge after the request was dropped");

        // cleared by div_rst at once, and the wake edge that follows is ignored
        write_reg(ADDR_CTRL, 8'h04);
        @(posedge clk_div);
        #1 if (!restart) fail("restart not raised by CTRL bit 2");
        expect_codes(0, 0, "register restart");
        next_edge(1'b1);
        expect_codes(0, 0, "held edge after the register restart");
        if (!restart) fail("restart dropped after one edge");
        @(negedge clk_div);
        clk_enable = 1'b0;
        decision = 1'b1;
        #(PERIOD) div_rst = 1'b1;
        #0.1 if (restart !== 1'b0) fail("div_rst did not clear restart");
        #(PERIOD) div_rst = 1'b0;
        #(PERIOD) clk_enable = 1'b1;
        @(posedge clk_div);
        #1 expect_codes(0, 0, "wake edge after the restart");
        next_edge(1'b1);
        expect_codes(0, 63, "probe after the wake edge");

        // answered by the gate: no clk_div edge while restart is high
        gate_on = 1'b1;
        sequences = gate_sequences;
        restart_edges = 0;
        force_codes(0, 0);
        for (int k = 0; k < 32; k++) next_edge(1'b0);
        if (!restart) fail("restart not raised at the second loss of lock");
        next_edge(1'b1);
        expect_codes(0, 0, "wake edge after the gate's sequence");
        if (restart) fail("restart still high after the gate's sequence");
        next_edge(1'b1);
        expect_codes(0, 63, "probe after the gate's sequence");
        if (gate_sequences != sequences + 1) fail($sformatf("%0d gate sequences", gate_sequences - sequences));
        if (restart_edges != 0) fail($sformatf("%0d clk_div edges found restart high", restart_edges));
        read_reg(ADDR_RESTARTS, value);
        if (value != 8'd2) fail($sformatf("%0d restarts counted, not 2", value));
    endtask

    // After a band move out of a dither the code of the first reversal in the new band becomes the
    // pair's entry.
    task automatic check_entry(input int index, input int expected, input string where);
        logic [7:0] value;
        write_reg(ADDR_TABLE_INDEX, index[7:0]);
        read_reg(ADDR_TABLE_DATA, value);
        if (value != expected[7:0]) fail($sformatf("%s: entry %0d reads %0d, not %0d", where, index, value, expected));
    endtask

    task automatic move(input int band, input bit up, input int landing, input string where);
        force_codes(band, up ? 62 : 1);
        next_edge(up);
        next_edge(!up);
        next_edge(up);
        next_edge(up);
        expect_codes(up ? band + 1 : band - 1, landing, where);
    endtask

    // A walk of steps decisions toward the band end, after one decision the other way.
    task automatic walk_move(input int band, input int start, input int steps, input int landing,
                             input string where);
        force_codes(band, start);
        next_edge(1'b0);
        for (int k = 0; k < steps; k++) next_edge(1'b1);
        expect_codes(band + 1, landing, where);
        next_edge(1'b1);
        next_edge(1'b1);
        next_edge(1'b0);
    endtask

    task automatic case_learn;
        reset_dut();
        repeat (2) @(posedge clk_div);

        // down into band 3 (entry 12), reversal on code 46
        move(4, 1'b0, 48, "first move down");
        next_edge(1'b0);
        next_edge(1'b0);
        next_edge(1'b1);
        check_entry(12, 46, "after the move down");
        move(4, 1'b0, 46, "second move down");

        // up from band 2 (entry 2), reversal on code 17
        move(2, 1'b1, 15, "first move up");
        next_edge(1'b1);
        next_edge(1'b1);
        next_edge(1'b0);
        check_entry(2, 17, "after the move up");
        move(2, 1'b1, 17, "second move up");

        // the first decision after a move was made on the old band's code
        move(6, 1'b0, 48, "move into band 5");
        next_edge(1'b1);
        next_edge(1'b1);
        next_edge(1'b0);
        check_entry(14, 50, "reversal against the move's decision");

        // a reversal at the 32nd tracking cycle counts, one at the 33rd does not
        move(7, 1'b0, 48, "move into band 6");
        for (int k = 0; k < 31; k++) next_edge(1'b0);
        next_edge(1'b1);
        check_entry(15, 17, "reversal 32 cycles after the move");
        move(8, 1'b0, 48, "move into band 7");
        for (int k = 0; k < 32; k++) next_edge(1'b0);
        next_edge(1'b1);
        check_entry(16, 48, "reversal 33 cycles after the move");

        // a register write on the reversal edge wins
        write_reg(ADDR_TABLE_INDEX, 8'd11);
        move(3, 1'b0, 48, "move into band 2");
        next_edge(1'b0);
        @(negedge clk_div);
        reg_we = 1'b1;
        reg_addr = ADDR_TABLE_DATA;
        reg_wdata = 8'd20;
        decision = 1'b1;
        @(posedge clk_div);
        #1 reg_we = 1'b0;
        check_entry(11, 20, "register write on the reversal edge");

        // the override during the settling drops it
        move(5, 1'b0, 48, "move into band 4");
        force_codes(4, 40);
        next_edge(1'b0);
        next_edge(1'b1);
        check_entry(13, 48, "reversal after an override");

        // a walk to the band end teaches nothing
        walk_move(1, 56, 9, 15, "move up out of a walk");
        check_entry(1, 15, "after a move out of a walk");

        // a reversal three decisions before the move counts, one four decisions before does not
        walk_move(7, 61, 4, 15, "reversal three decisions before the move");
        check_entry(7, 17, "reversal three decisions before the move");
        walk_move(6, 60, 5, 15, "reversal four decisions before the move");
        check_entry(6, 15, "reversal four decisions before the move");
    endtask

    logic [8 * 12 - 1:0] name = "none";

    initial begin
        void'($value$plusargs("case=%s", name));
        if (name == "override")       case_override();
        else if (name == "latency")   case_latency();
        else if (name == "lock")      case_lock();
        else if (name == "range_end") case_range_end();
        else if (name == "table")     case_table();
        else if (name == "search")    case_search();
        else if (name == "walk")      case_walk();
        else if (name == "wake")      case_wake();
        else if (name == "harmonic")  case_harmonic();
        else if (name == "restart")   case_restart();
        else if (name == "learn")     case_learn();
        else fail($sformatf("unknown case %0s", name));

        // REPORT
        $display("ctrl_tb case %0s", name);
        $display("ctrl_tb errors %0d", errors);
        if (errors == 0) $display("ctrl_tb result PASS");
        else $display("ctrl_tb result FAIL");
        $finish;
    end

endmodule

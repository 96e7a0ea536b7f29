// Reset test of renquad_ctrl in Icarus, failing on any unknown output after reset.

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 10.0;

    logic        clk_div = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_rst = 1'b1;
    logic        one_period = 1'b0;
    logic        decision = 1'b1;
    logic        qcmp = 1'b0;
    logic        reg_we = 1'b1;
    logic [3:0]  reg_addr = 4'd2;
    logic [7:0]  reg_wdata = 8'hff;

    logic [7:0]  reg_rdata;
    logic [62:0] fine_therm;
    logic [8:0]  band_therm;
    logic [4:0]  trim0, trim1, trim2, trim3;
    logic [1:0]  qsel;
    logic        qswap, qen, restart, locked, cal_done, cal_fail;

    renquad_ctrl dut (.*);

    always #(PERIOD / 2) clk_div = ~clk_div;

    // OUTPUT CHECKS
    logic [107:0] outputs;
    logic [107:0] reset_outputs;
    int unknown_outputs = 0;
    int errors = 0;

    assign outputs = {restart, reg_rdata, cal_fail, cal_done, locked, qen, qswap, qsel,
                      trim3, trim2, trim1, trim0, band_therm, fine_therm};
    assign reset_outputs = {1'b0, 8'd0, 3'b000, 2'b00, 2'b00,
                            5'd16, 5'd16, 5'd16, 5'd16, 9'd0, 63'd0};

    task automatic check_known(input string where);
        for (int k = 0; k < 108; k++)
            if ($isunknown(outputs[k])) begin
                unknown_outputs++;
                $display("reset_tb unknown output bit %0d %s", k, where);
            end
    endtask

    task automatic check_reset_values(input string where);
        check_known(where);
        if (outputs !== reset_outputs) begin
            errors++;
            $display("reset_tb wrong reset value %s: %h", where, outputs);
        end
    endtask

    // LFSR DECISIONS
    logic [15:0] lfsr = 16'hace1;

    task automatic next_decision;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        decision = lfsr[0];
    endtask

    initial begin
        // RESET WITH BUSY INPUTS
        // Writes and decisions are applied during reset to show that the reset wins.
        repeat (3) @(posedge clk_div);
        #1 check_reset_values("during reset");

        // SYNCHRONOUS RELEASE
        // The release reaches the logic at the second edge, the start-up wait holds the codes for
        // four more, and the first band probe acts at the seventh.
        @(negedge clk_div);
        rst_n = 1'b1;
        div_rst = 1'b0;
        reg_we = 1'b0;
        reg_addr = 4'd0;
        for (int edge_count = 1; edge_count <= 6; edge_count++) begin
            @(posedge clk_div);
            #1 check_reset_values($sformatf("%0d edges after release", edge_count));
        end
        @(posedge clk_div);
        #1 check_known("seven edges after release");
        if (fine_therm !== {63{1'b1}} || band_therm !== 9'd0) begin
            errors++;
            $display("reset_tb first probe did not load band 0 code 63: %h %h", band_therm, fine_therm);
        end

        // RUN
        // A calibration is requested so that its outputs run too if the random decisions lock.
        @(negedge clk_div);
        reg_we = 1'b1;
        reg_wdata = 8'h02;
        @(negedge clk_div);
        reg_we = 1'b0;
        for (int cycle = 0; cycle < 400; cycle++) begin
            @(negedge clk_div);
            next_decision();
            qcmp = lfsr[3];
            one_period = lfsr[5];
            reg_addr = cycle[3:0];
            check_known($sformatf("run cycle %0d", cycle));
        end

        // ASYNCHRONOUS ASSERTION
        // Reset is asserted a quarter period after a rising edge and checked before the next one.
        @(posedge clk_div);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 check_reset_values("asynchronous reset");
        repeat (2) @(posedge clk_div);
        #1 check_reset_values("held reset");

        // REPORT
        $display("reset_tb unknown_outputs %0d", unknown_outputs);
        $display("reset_tb errors %0d", errors);
        if (unknown_outputs == 0 && errors == 0) $display("reset_tb result PASS");
        else $display("reset_tb result FAIL");
        $finish;
    end

endmodule

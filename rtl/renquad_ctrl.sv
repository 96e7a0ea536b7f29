// Loop logic of the quadrature DLL, first cut with the integrator, register port and lock flag.

`timescale 1ns / 1ps

module renquad_ctrl (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        decision,
    input  logic        qcmp,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic [62:0] fine_therm,
    output logic [8:0]  band_therm,
    output logic [4:0]  trim1,
    output logic [4:0]  trim2,
    output logic [4:0]  trim3,
    output logic [4:0]  trim4,
    output logic [1:0]  qsel,
    output logic        qswap,
    output logic        qen,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail
);

    // REGISTER MAP
    localparam logic [3:0] ADDR_CTRL      = 4'd0;
    localparam logic [3:0] ADDR_BAND      = 4'd1;
    localparam logic [3:0] ADDR_FINE      = 4'd2;
    localparam logic [3:0] ADDR_STATUS    = 4'd3;
    localparam logic [3:0] ADDR_FINE_CODE = 4'd4;
    localparam logic [3:0] ADDR_BAND_CODE = 4'd5;
    localparam logic [3:0] ADDR_TRIM1     = 4'd6;
    localparam logic [3:0] ADDR_TRIM2     = 4'd7;
    localparam logic [3:0] ADDR_TRIM3     = 4'd8;
    localparam logic [3:0] ADDR_TRIM4     = 4'd9;

    localparam logic [5:0] FINE_MAX   = 6'd63;
    localparam logic [3:0] BAND_MAX   = 4'd9;
    localparam logic [4:0] TRIM_RESET = 5'd16;
    localparam logic [4:0] LOCK_REVERSALS = 5'd8;

    // RESET SYNCHRONIZER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // CONTROL REGISTERS
    logic       override;
    logic [3:0] band_force;
    logic [5:0] fine_force;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            override   <= 1'b0;
            band_force <= '0;
            fine_force <= '0;
            trim1      <= TRIM_RESET;
            trim2      <= TRIM_RESET;
            trim3      <= TRIM_RESET;
            trim4      <= TRIM_RESET;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CTRL:  override   <= reg_wdata[0];
                ADDR_BAND:  band_force <= (reg_wdata[3:0] > BAND_MAX) ? BAND_MAX : reg_wdata[3:0];
                ADDR_FINE:  fine_force <= reg_wdata[5:0];
                ADDR_TRIM1: trim1      <= reg_wdata[4:0];
                ADDR_TRIM2: trim2      <= reg_wdata[4:0];
                ADDR_TRIM3: trim3      <= reg_wdata[4:0];
                ADDR_TRIM4: trim4      <= reg_wdata[4:0];
                default: ;
            endcase
        end

    // INTEGRATOR
    logic [5:0] fine_code;
    logic [3:0] band_code;
    logic [5:0] fine_next;
    logic [3:0] band_next;

    always_comb begin
        band_next = band_code;
        fine_next = fine_code;
        if (override) begin
            band_next = band_force;
            fine_next = fine_force;
        end else if (decision) begin
            if (fine_code != FINE_MAX) fine_next = fine_code + 6'd1;
        end else begin
            if (fine_code != 6'd0) fine_next = fine_code - 6'd1;
        end
    end

    // The thermometer outputs are loaded from the next code so that they leave flops
    // directly, which keeps each code step to a single bit change on the line.
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            fine_code  <= '0;
            band_code  <= '0;
            fine_therm <= '0;
            band_therm <= '0;
        end else begin
            fine_code <= fine_next;
            band_code <= band_next;
            for (int k = 0; k < 63; k++) fine_therm[k] <= (k < fine_next);
            for (int k = 0; k < 9; k++)  band_therm[k] <= (k < band_next);
        end

    // LOCK DETECT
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
        end else if (override) begin
            decision_last    <= 1'b0;
            history_valid    <= 1'b0;
            reversal_history <= '0;
            reversal_count   <= '0;
            locked           <= 1'b0;
        end else begin
            decision_last    <= decision;
            history_valid    <= 1'b1;
            reversal_history <= {reversal_history[14:0], reversal};
            reversal_count   <= count_next;
            if (count_next >= LOCK_REVERSALS) locked <= 1'b1;
        end

    // READ PORT
    logic [7:0] read_value;

    always_comb
        case (reg_addr)
            ADDR_CTRL:      read_value = {7'd0, override};
            ADDR_BAND:      read_value = {4'd0, band_force};
            ADDR_FINE:      read_value = {2'd0, fine_force};
            ADDR_STATUS:    read_value = {5'd0, cal_fail, cal_done, locked};
            ADDR_FINE_CODE: read_value = {2'd0, fine_code};
            ADDR_BAND_CODE: read_value = {4'd0, band_code};
            ADDR_TRIM1:     read_value = {3'd0, trim1};
            ADDR_TRIM2:     read_value = {3'd0, trim2};
            ADDR_TRIM3:     read_value = {3'd0, trim3};
            ADDR_TRIM4:     read_value = {3'd0, trim4};
            default:        read_value = 8'd0;
        endcase

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) reg_rdata <= '0;
        else          reg_rdata <= read_value;

    // QUADRATURE CALIBRATION, NOT IN THIS RELEASE
    assign qsel     = 2'b00;
    assign qswap    = 1'b0;
    assign qen      = 1'b0;
    assign cal_done = 1'b0;
    assign cal_fail = 1'b0;

endmodule

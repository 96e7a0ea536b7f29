// Register port of the control logic: write decode, control registers and read data.

`timescale 1ns / 1ps

module renquad_ctrl_regs (
    input  logic       clk_div,
    input  logic       reset_n,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    // control registers
    input  logic       cal_start,
    output logic       override,
    output logic       cal_request,
    output logic       restart_pending,
    output logic [3:0] band_force,
    output logic [5:0] fine_force,
    output logic [7:0] cal_wait,
    output logic [7:0] trim_step,
    output logic [7:0] worst_offset,
    output logic       harmonic_clear,

    // write strobes of registers held elsewhere
    output logic [3:0] trim_write,
    output logic       index_write,
    output logic       table_write,

    // read-back
    input  logic [2:0] mode,
    input  logic       calibrating,
    input  logic       cal_fail,
    input  logic       cal_done,
    input  logic       locked,
    input  logic       harmonic_seen,
    input  logic [5:0] fine_code,
    input  logic [3:0] band_code,
    input  logic [4:0] trim0,
    input  logic [4:0] trim1,
    input  logic [4:0] trim2,
    input  logic [4:0] trim3,
    input  logic [4:0] table_index,
    input  logic [5:0] table_data,
    input  logic [7:0] restart_count
);

    // REGISTER MAP
    localparam logic [3:0] ADDR_CTRL        = 4'd0;
    localparam logic [3:0] ADDR_BAND        = 4'd1;
    localparam logic [3:0] ADDR_FINE        = 4'd2;
    localparam logic [3:0] ADDR_STATUS      = 4'd3;
    localparam logic [3:0] ADDR_FINE_CODE   = 4'd4;
    localparam logic [3:0] ADDR_BAND_CODE   = 4'd5;
    localparam logic [3:0] ADDR_TRIM0       = 4'd6;
    localparam logic [3:0] ADDR_TRIM1       = 4'd7;
    localparam logic [3:0] ADDR_TRIM2       = 4'd8;
    localparam logic [3:0] ADDR_TRIM3       = 4'd9;
    localparam logic [3:0] ADDR_TABLE_INDEX = 4'd10;
    localparam logic [3:0] ADDR_TABLE_DATA  = 4'd11;
    localparam logic [3:0] ADDR_CAL_WAIT    = 4'd12;
    localparam logic [3:0] ADDR_RESTARTS    = 4'd13;
    localparam logic [3:0] ADDR_TRIM_STEP   = 4'd14;
    localparam logic [3:0] ADDR_CAL_OFFSET  = 4'd15;

    localparam logic [3:0] BAND_MAX       = 4'd9;
    localparam logic [7:0] CAL_WAIT_RESET = 8'd32;
    localparam logic [7:0] STEP_RESET     = 8'd15;      // 1.5 ps a trim code
    localparam logic [7:0] OFFSET_RESET   = 8'd109;     // 10.9 ps, the sensor's worst path offset

    // WRITE DECODE
    logic write_ctrl;

    assign write_ctrl     = reg_we && reg_addr == ADDR_CTRL;
    assign harmonic_clear = write_ctrl && reg_wdata[3];
    assign trim_write[0]  = reg_we && reg_addr == ADDR_TRIM0;
    assign trim_write[1]  = reg_we && reg_addr == ADDR_TRIM1;
    assign trim_write[2]  = reg_we && reg_addr == ADDR_TRIM2;
    assign trim_write[3]  = reg_we && reg_addr == ADDR_TRIM3;
    assign index_write    = reg_we && reg_addr == ADDR_TABLE_INDEX;
    assign table_write    = reg_we && reg_addr == ADDR_TABLE_DATA;

    // CONTROL REGISTERS
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            override        <= 1'b0;
            cal_request     <= 1'b0;
            restart_pending <= 1'b0;
            band_force      <= '0;
            fine_force      <= '0;
            cal_wait        <= CAL_WAIT_RESET;
            trim_step       <= STEP_RESET;
            worst_offset    <= OFFSET_RESET;
        end else begin
            restart_pending <= write_ctrl && reg_wdata[2];
            if (write_ctrl && reg_wdata[1]) cal_request <= 1'b1;
            else if (cal_start)             cal_request <= 1'b0;
            if (write_ctrl) override <= reg_wdata[0];
            if (reg_we && reg_addr == ADDR_BAND)
                band_force <= (reg_wdata[3:0] > BAND_MAX) ? BAND_MAX : reg_wdata[3:0];
            if (reg_we && reg_addr == ADDR_FINE) fine_force <= reg_wdata[5:0];
            if (reg_we && reg_addr == ADDR_CAL_WAIT) cal_wait <= reg_wdata;
            if (reg_we && reg_addr == ADDR_TRIM_STEP) trim_step <= reg_wdata;
            if (reg_we && reg_addr == ADDR_CAL_OFFSET) worst_offset <= reg_wdata;
        end

    // READ PORT
    logic [7:0] read_value;

    always_comb
        case (reg_addr)
            ADDR_CTRL:        read_value = {5'd0, restart_pending, cal_request, override};
            ADDR_BAND:        read_value = {4'd0, band_force};
            ADDR_FINE:        read_value = {2'd0, fine_force};
            ADDR_STATUS:      read_value = {harmonic_seen, mode, calibrating, cal_fail, cal_done, locked};
            ADDR_FINE_CODE:   read_value = {2'd0, fine_code};
            ADDR_BAND_CODE:   read_value = {4'd0, band_code};
            ADDR_TRIM0:       read_value = {3'd0, trim0};
            ADDR_TRIM1:       read_value = {3'd0, trim1};
            ADDR_TRIM2:       read_value = {3'd0, trim2};
            ADDR_TRIM3:       read_value = {3'd0, trim3};
            ADDR_TABLE_INDEX: read_value = {3'd0, table_index};
            ADDR_TABLE_DATA:  read_value = {2'd0, table_data};
            ADDR_CAL_WAIT:    read_value = cal_wait;
            ADDR_RESTARTS:    read_value = restart_count;
            ADDR_TRIM_STEP:   read_value = trim_step;
            ADDR_CAL_OFFSET:  read_value = worst_offset;
            default:          read_value = 8'd0;
        endcase

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) reg_rdata <= '0;
        else          reg_rdata <= read_value;

endmodule

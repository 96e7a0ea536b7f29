// Loop logic of the quadrature DLL: start-up, band search, tracking, lock, registers and quadrature trim.

`timescale 1ns / 1ps

module renquad_ctrl (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        div_rst,
    input  logic        one_period,
    input  logic        decision,
    input  logic        qcmp,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic [62:0] fine_therm,
    output logic [8:0]  band_therm,
    output logic [4:0]  trim0,
    output logic [4:0]  trim1,
    output logic [4:0]  trim2,
    output logic [4:0]  trim3,
    output logic [1:0]  qsel,
    output logic        qswap,
    output logic        qen,
    output logic        restart,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail
);

    // RESET, WAKE AND RESTART REQUEST
    logic reset_n;
    logic wake_pending;
    logic search_restart;

    renquad_ctrl_reset reset (
        .clk_div        (clk_div),
        .rst_n          (rst_n),
        .div_rst        (div_rst),
        .search_restart (search_restart),
        .reset_n        (reset_n),
        .wake_pending   (wake_pending),
        .restart        (restart)
    );

    // REGISTERS
    logic       override;
    logic       cal_request;
    logic       restart_pending;
    logic [3:0] band_force;
    logic [5:0] fine_force;
    logic [7:0] cal_wait;
    logic [7:0] trim_step;
    logic [7:0] worst_offset;
    logic [3:0] trim_write;
    logic       index_write;
    logic       table_write;
    logic [2:0] mode;
    logic       calibrating;
    logic       cal_start;
    logic [5:0] fine_code;
    logic [3:0] band_code;
    logic [4:0] table_index;
    logic [5:0] table_data;
    logic [7:0] restart_count;
    logic       harmonic_clear;
    logic       harmonic_seen;

    renquad_ctrl_regs regs (
        .clk_div         (clk_div),
        .reset_n         (reset_n),
        .reg_we          (reg_we),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .cal_start       (cal_start),
        .override        (override),
        .cal_request     (cal_request),
        .restart_pending (restart_pending),
        .band_force      (band_force),
        .fine_force      (fine_force),
        .cal_wait        (cal_wait),
        .trim_step       (trim_step),
        .worst_offset    (worst_offset),
        .harmonic_clear  (harmonic_clear),
        .trim_write      (trim_write),
        .index_write     (index_write),
        .table_write     (table_write),
        .mode            (mode),
        .calibrating     (calibrating),
        .cal_fail        (cal_fail),
        .cal_done        (cal_done),
        .locked          (locked),
        .harmonic_seen   (harmonic_seen),
        .fine_code       (fine_code),
        .band_code       (band_code),
        .trim0           (trim0),
        .trim1           (trim1),
        .trim2           (trim2),
        .trim3           (trim3),
        .table_index     (table_index),
        .table_data      (table_data),
        .restart_count   (restart_count)
    );

    // RESTART TABLE
    logic [5:0] restart_up_code;
    logic [5:0] restart_down_code;
    logic       tracking_step;
    logic       band_move;
    logic [4:0] move_entry;
    logic       loss_of_lock;

    renquad_ctrl_table restart_codes (
        .clk_div           (clk_div),
        .reset_n           (reset_n),
        .index_write       (index_write),
        .table_write       (table_write),
        .write_data        (reg_wdata[5:0]),
        .band_code         (band_code),
        .fine_code         (fine_code),
        .decision          (decision),
        .tracking_step     (tracking_step),
        .band_move         (band_move),
        .move_entry        (move_entry),
        .learn_cancel      (override || search_restart || restart || loss_of_lock || wake_pending),
        .table_index       (table_index),
        .table_data        (table_data),
        .restart_up_code   (restart_up_code),
        .restart_down_code (restart_down_code)
    );

    // LOOP MODE
    logic       tracking;
    logic       load;
    logic [3:0] load_band;
    logic [5:0] load_fine;

    renquad_ctrl_sequencer sequencer (
        .clk_div         (clk_div),
        .reset_n         (reset_n),
        .wake_pending    (wake_pending),
        .restart         (restart),
        .decision        (decision),
        .override        (override),
        .restart_pending (restart_pending),
        .band_force      (band_force),
        .fine_force      (fine_force),
        .band_code       (band_code),
        .fine_code       (fine_code),
        .loss_of_lock    (loss_of_lock),
        .mode            (mode),
        .tracking        (tracking),
        .tracking_step   (tracking_step),
        .load            (load),
        .search_restart  (search_restart),
        .load_band       (load_band),
        .load_fine       (load_fine)
    );

    // CODES
    logic at_range_end;

    renquad_ctrl_integrator integrator (
        .clk_div           (clk_div),
        .reset_n           (reset_n),
        .decision          (decision),
        .tracking_step     (tracking_step),
        .load              (load),
        .load_band         (load_band),
        .load_fine         (load_fine),
        .restart_up_code   (restart_up_code),
        .restart_down_code (restart_down_code),
        .fine_code         (fine_code),
        .band_code         (band_code),
        .at_range_end      (at_range_end),
        .band_move         (band_move),
        .move_entry        (move_entry),
        .fine_therm        (fine_therm),
        .band_therm        (band_therm)
    );

    // HARMONIC CHECK
    logic harmonic_loss;

    renquad_ctrl_harmonic harmonic (
        .clk_div       (clk_div),
        .reset_n       (reset_n),
        .wake_pending  (wake_pending),
        .one_period    (one_period),
        .tracking_step (tracking_step),
        .clear_seen    (harmonic_clear),
        .harmonic_loss (harmonic_loss),
        .harmonic_seen (harmonic_seen)
    );

    // LOCK
    renquad_ctrl_lock lock (
        .clk_div         (clk_div),
        .reset_n         (reset_n),
        .wake_pending    (wake_pending),
        .restart         (restart),
        .decision        (decision),
        .override        (override),
        .restart_pending (restart_pending),
        .tracking        (tracking),
        .tracking_step   (tracking_step),
        .at_range_end    (at_range_end),
        .harmonic_loss   (harmonic_loss),
        .loss_of_lock    (loss_of_lock),
        .locked          (locked),
        .restart_count   (restart_count)
    );

    // QUADRATURE CALIBRATION
    logic       trim_load;
    logic [1:0] trim_edge;
    logic [4:0] trim_code;
    logic       trim_center;

    renquad_ctrl_cal cal (
        .clk_div         (clk_div),
        .reset_n         (reset_n),
        .wake_pending    (wake_pending),
        .qcmp            (qcmp),
        .override        (override),
        .restart_pending (restart_pending),
        .tracking        (tracking),
        .locked          (locked),
        .cal_request     (cal_request),
        .cal_wait        (cal_wait),
        .trim_step       (trim_step),
        .worst_offset    (worst_offset),
        .trim0           (trim0),
        .trim1           (trim1),
        .trim2           (trim2),
        .trim3           (trim3),
        .cal_start       (cal_start),
        .calibrating     (calibrating),
        .qsel            (qsel),
        .qswap           (qswap),
        .qen             (qen),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .trim_load       (trim_load),
        .trim_edge       (trim_edge),
        .trim_code       (trim_code),
        .trim_center     (trim_center)
    );

    // TRIMS
    renquad_ctrl_trim trim (
        .clk_div      (clk_div),
        .reset_n      (reset_n),
        .trim_load    (trim_load),
        .trim_edge    (trim_edge),
        .trim_code    (trim_code),
        .trim_center  (trim_center),
        .trim_write   (trim_write),
        .write_data   (reg_wdata[4:0]),
        .trim0        (trim0),
        .trim1        (trim1),
        .trim2        (trim2),
        .trim3        (trim3)
    );

endmodule

// ngspice d_cosim wrapper of renquad_ctrl, in which node k of either list is bit k below.
//
//   input    0      clk_div
//            1      rst_n
//            2      decision
//            3      qcmp
//            4      reg_we
//            5-8    reg_addr[0] to reg_addr[3]
//            9-16   reg_wdata[0] to reg_wdata[7]
//            17     div_rst
//            18     one_period
//   output   0-62   fine_therm[0] to fine_therm[62]
//            63-71  band_therm[0] to band_therm[8]
//            72-76  trim0[0] to trim0[4]
//            77-81  trim1[0] to trim1[4]
//            82-86  trim2[0] to trim2[4]
//            87-91  trim3[0] to trim3[4]
//            92-93  qsel[0], qsel[1]
//            94     qswap
//            95     qen
//            96     locked
//            97     cal_done
//            98     cal_fail
//            99-106 reg_rdata[0] to reg_rdata[7]
//            107    restart

`timescale 1ps / 1ps

module renquad_ctrl_cosim (
    input  wire [18:0] cosim_in,
    output wire [26:0] cosim_out_0,  // bits 0-26
    output wire [26:0] cosim_out_1,  // bits 27-53
    output wire [26:0] cosim_out_2,  // bits 54-80
    output wire [26:0] cosim_out_3   // bits 81-107
);

    // The d_cosim shims read a port as one 32-bit word and a wider port hung the Icarus
    // run, so the outputs are cut into four ports. Every port is 17 to 32 bits wide, since
    // the Verilator build lists ports grouped by storage size and would move a narrower one.
    // restart came last, so a deck that lists only the first 107 output nodes still runs.
    // The shims hand the first node of a port to its most significant bit, so every port
    // is filled in reverse. div_rst and one_period are the last inputs, so a deck that lists
    // only the first 17 nodes still runs with div_rst low. An unlisted one_period reads low,
    // which the harmonic check takes as two periods in the line.

    // INPUT CLEANUP
    // adc_bridge reports X between its thresholds, and 0-X-1 would be two posedges on
    // clk_div, so every input bit is taken as 1 only when it is exactly 1.
    logic [18:0] in_bits;

    always_comb
        for (int k = 0; k < 19; k++) in_bits[k] = (cosim_in[18 - k] === 1'b1);

    // CONTROLLER
    logic [62:0] fine_therm;
    logic [8:0]  band_therm;
    logic [4:0]  trim0, trim1, trim2, trim3;
    logic [1:0]  qsel;
    logic        qswap, qen, restart, locked, cal_done, cal_fail;
    logic [7:0]  reg_rdata;

    renquad_ctrl ctrl (
        .clk_div    (in_bits[0]),
        .rst_n      (in_bits[1]),
        .div_rst    (in_bits[17]),
        .one_period (in_bits[18]),
        .decision   (in_bits[2]),
        .qcmp       (in_bits[3]),
        .reg_we     (in_bits[4]),
        .reg_addr   (in_bits[8:5]),
        .reg_wdata  (in_bits[16:9]),
        .reg_rdata  (reg_rdata),
        .fine_therm (fine_therm),
        .band_therm (band_therm),
        .trim0      (trim0),
        .trim1      (trim1),
        .trim2      (trim2),
        .trim3      (trim3),
        .qsel       (qsel),
        .qswap      (qswap),
        .qen        (qen),
        .restart    (restart),
        .locked     (locked),
        .cal_done   (cal_done),
        .cal_fail   (cal_fail)
    );

    // OUTPUT VECTOR
    logic [107:0] out_bits;
    logic [107:0] out_reversed;

    assign out_bits = {restart, reg_rdata, cal_fail, cal_done, locked, qen, qswap, qsel,
                       trim3, trim2, trim1, trim0, band_therm, fine_therm};

    always_comb begin
        for (int k = 0; k < 108; k++) out_reversed[107 - k] = out_bits[k];
    end

    assign cosim_out_0 = out_reversed[107:81];
    assign cosim_out_1 = out_reversed[80:54];
    assign cosim_out_2 = out_reversed[53:27];
    assign cosim_out_3 = out_reversed[26:0];

endmodule

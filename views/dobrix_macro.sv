// dobrix macro: control logic around the analog top

`timescale 1ns / 1ps

module dobrix_macro (
    input  logic        REF_IN,
    output logic        CLK_OUT,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic        lock,
    output logic        lol,
    output logic        duty_pass,
    output logic        search_fail,
    output logic [11:0] freq_count
);

    logic       ref_clk, fb_clk, cnt_clk, mon_lo, mon_hi, slip_up, slip_dn;
    logic [2:0] band;
    logic [1:0] nsel, icp;
    logic       preset, en;

    dobrix_analog analog (
        .REF_IN (REF_IN),
        .CLK_OUT(CLK_OUT),
        .REF_CLK(ref_clk),
        .FB_CLK (fb_clk),
        .CNT_CLK(cnt_clk),
        .MON_LO (mon_lo),
        .MON_HI (mon_hi),
        .SLIP_UP(slip_up),
        .SLIP_DN(slip_dn),
        .BAND   (band),
        .NSEL   (nsel),
        .ICP    (icp),
        .PRESET (preset),
        .EN     (en)
    );

    dobrix_ctrl control (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .fb_clk     (fb_clk),
        .cnt_clk    (cnt_clk),
        .mon_lo     (mon_lo),
        .mon_hi     (mon_hi),
        .slip_up    (slip_up),
        .slip_dn    (slip_dn),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .band       (band),
        .nsel       (nsel),
        .icp        (icp),
        .preset     (preset),
        .en         (en),
        .lock       (lock),
        .lol        (lol),
        .duty_pass  (duty_pass),
        .search_fail(search_fail),
        .freq_count (freq_count)
    );

endmodule

// Macro beside a bare control logic, for the comparison of the two loop models

`timescale 1ns / 1ps

module macro_compare (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,

    // bare logic, closed by the testbench around the Python loop model
    input  logic        fb_clk,
    input  logic        cnt_clk,
    input  logic        mon_lo,
    input  logic        mon_hi,
    input  logic        slip_up,
    input  logic        slip_dn,
    output logic [7:0]  reg_rdata,
    output logic [2:0]  band,
    output logic [1:0]  nsel,
    output logic [1:0]  icp,
    output logic        preset,
    output logic        en,
    output logic        lock,
    output logic        lol,
    output logic        duty_pass,
    output logic        search_fail,
    output logic [11:0] freq_count,

    // macro on the same reference, reset and register writes
    output logic        clk_out,
    output logic [7:0]  macro_rdata,
    output logic [2:0]  macro_band,
    output logic        macro_lock,
    output logic        macro_lol,
    output logic        macro_duty_pass,
    output logic        macro_search_fail,
    output logic [11:0] macro_freq_count
);

    dobrix_ctrl bare (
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

    dobrix_macro macro (
        .REF_IN     (ref_clk),
        .CLK_OUT    (clk_out),
        .rst_n      (rst_n),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (macro_rdata),
        .lock       (macro_lock),
        .lol        (macro_lol),
        .duty_pass  (macro_duty_pass),
        .search_fail(macro_search_fail),
        .freq_count (macro_freq_count)
    );

    assign macro_band = macro.control.band;

endmodule

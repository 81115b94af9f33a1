// Gate-level activity testbench top

`timescale 1ns / 1ps

module power_top;

    logic        ref_clk, rst_n, fb_clk, cnt_clk, mon_lo, mon_hi, slip_up, slip_dn, reg_we;
    logic [2:0]  reg_addr;
    logic [7:0]  reg_wdata;
    wire  [7:0]  reg_rdata;
    wire  [2:0]  band;
    wire  [1:0]  nsel, icp;
    wire         preset, en, lock, lol, duty_pass, search_fail;
    wire  [11:0] freq_count;

    // The plant samples these sequencer nets of the RTL. The netlist does not keep them, so they read
    // zero here and no gate-level case may judge trials by them.
    wire  [2:0]  state = '0;
    wire  [6:0]  timer = '0;
    wire  [2:0]  trial = '0;
    wire  [8:0]  trial_count = '0;

    // High over the activity window, raised and dropped by the cases
    logic        window = 1'b0;

    string       sdf_file, vcd_file;

    dobrix_ctrl ctrl (.*);

    // Annotate the routed delays and dump the logic's own nets and cell pins over the window
    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file) || !$value$plusargs("vcd=%s", vcd_file))
            $fatal(1, "power_top needs +sdf=FILE and +vcd=FILE");
        $sdf_annotate(sdf_file, ctrl);
        $dumpfile(vcd_file);
        @(posedge window);
        $dumpvars(2, ctrl);
        $dumpvars(0, window);
    end

endmodule

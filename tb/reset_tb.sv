// Reset test of the control logic

`timescale 1ns / 1ps

module reset_tb;

    localparam int CHECK_CYCLES = 600;
    localparam int OUTPUT_BITS  = 36;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        fb_clk = 1'b0;
    logic        cnt_clk = 1'b0;
    logic        mon_lo = 1'b1;
    logic        mon_hi = 1'b0;
    logic        slip_up = 1'b0;
    logic        slip_dn = 1'b0;
    logic [2:0]  reg_addr = 3'd0;
    logic [7:0]  reg_wdata = 8'h00;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic [2:0]  band;
    logic [1:0]  nsel;
    logic [1:0]  icp;
    logic        preset, en, lock, lol, duty_pass, search_fail;
    logic [11:0] freq_count;

    dobrix_ctrl dut (.*);

    always #10 ref_clk = ~ref_clk;

    // Ring stand-in: mid-window frequency of each band while PRESET holds,
    // and exactly N x 50 MHz once released
    real ring_mhz [8] = '{799.0, 677.0, 573.0, 486.0, 412.0, 349.0, 296.0, 251.0};
    real vco_mhz;

    always @* begin
        if (preset)
            vco_mhz = ring_mhz[band];
        else
            case (nsel)
                2'b00:   vco_mhz = 400.0;
                2'b01:   vco_mhz = 500.0;
                default: vco_mhz = 600.0;
            endcase
    end

    initial begin
        forever begin
            wait (en === 1'b1);
            #(2000.0 / vco_mhz) cnt_clk = ~cnt_clk;
        end
    end

    initial begin
        #3;
        forever #10 fb_clk = ~fb_clk;
    end

    // Every output bit, in one vector for the check
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    string names [OUTPUT_BITS];

    assign outputs = {reg_rdata, band, nsel, icp, preset, en, lock, lol, duty_pass, search_fail, freq_count};

    initial begin
        for (int i = 0; i < 12; i++) names[i] = $sformatf("freq_count[%0d]", i);
        names[12] = "search_fail";
        names[13] = "duty_pass";
        names[14] = "lol";
        names[15] = "lock";
        names[16] = "en";
        names[17] = "preset";
        for (int i = 0; i < 2; i++) names[18 + i] = $sformatf("icp[%0d]", i);
        for (int i = 0; i < 2; i++) names[20 + i] = $sformatf("nsel[%0d]", i);
        for (int i = 0; i < 3; i++) names[22 + i] = $sformatf("band[%0d]", i);
        for (int i = 0; i < 8; i++) names[25 + i] = $sformatf("reg_rdata[%0d]", i);
    end

    // Check every output bit at each falling edge from the second reset cycle on
    int cycle = 0;
    int lock_cycle = -1;
    int release_cycle = -1;

    always @(posedge ref_clk) cycle <= cycle + 1;

    always @(negedge ref_clk) begin
        if (cycle >= 2) begin
            for (int i = 0; i < OUTPUT_BITS; i++) begin
                if ($isunknown(outputs[i]) && !unknown[i]) begin
                    unknown[i] = 1'b1;
                    $display("unknown output %s at cycle %0d", names[i], cycle);
                end
            end
            if (lock === 1'b1 && lock_cycle < 0) lock_cycle = cycle;
            if (preset === 1'b0 && release_cycle < 0) release_cycle = cycle;
        end
    end

    initial begin
        // Assert reset from unknown, as at power-up
        #1 rst_n = 1'b0;
        $display("reset asserted at cycle 0, checks from cycle 2");
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        $display("reset released at cycle %0d", cycle);

        // Wait out the reset synchronizer
        repeat (3) @(negedge ref_clk);

        // Enable at N = 10 with the band search
        @(negedge ref_clk);
        reg_addr = 3'd0;
        reg_wdata = 8'h17;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
        reg_addr = 3'd4;
        $display("enabled at cycle %0d", cycle);

        repeat (CHECK_CYCLES) @(negedge ref_clk);
        $display("release at cycle %0d, lock at cycle %0d, band %0d, freq_count %0d",
                 release_cycle, lock_cycle, band, freq_count);
        if (lock_cycle >= 0)
            $display("sequence passed through lock");
        else
            $display("sequence never reached lock");
        $display("unknown output bits: %0d", $countones(unknown));
        $finish;
    end

endmodule

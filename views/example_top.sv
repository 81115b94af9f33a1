// dobrix macro example

`timescale 1ns / 1ps

module example_top;

    localparam int LOCK_LIMIT_CYCLES = 600;

    logic        ref_in = 1'b0;
    logic        rst_n;
    logic [2:0]  reg_addr = '0;
    logic [7:0]  reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic        clk_out, lock, lol, duty_pass, search_fail;
    logic [11:0] freq_count;
    logic [7:0]  count_low, count_high;
    int          waited;
    realtime     enabled_at, locked_at = -1.0;
    realtime     edge_at, period, shortest, longest;

    dobrix_macro pll (
        .REF_IN     (ref_in),
        .CLK_OUT    (clk_out),
        .rst_n      (rst_n),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .lock       (lock),
        .lol        (lol),
        .duty_pass  (duty_pass),
        .search_fail(search_fail),
        .freq_count (freq_count)
    );

    // 50 MHz reference
    always #10 ref_in = ~ref_in;

    // Register write and read, one REF_IN edge each
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_in);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(posedge ref_in);
        enabled_at = $realtime;
        @(negedge ref_in);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        @(negedge ref_in);
        reg_addr = address;
        @(negedge ref_in);
        data = reg_rdata;
    endtask

    always @(posedge lock)
        if (locked_at < 0.0)
            locked_at = $realtime;

    initial begin
        // Assert reset with an edge, since the CNT_CLK counter takes its reset from the edge alone while the ring is
        // still off, and hold it for three reference cycles
        #1 rst_n = 1'b0;
        repeat (3) @(negedge ref_in);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_in);

        // Enable at N = 10 with the automatic band and relock
        write_register(3'd0, 8'h17);
        $display("enabled at N = 10 at %0.1f ns", enabled_at);

        // Wait for lock
        waited = 0;
        while (!lock && waited < LOCK_LIMIT_CYCLES) begin
            @(negedge ref_in);
            waited++;
        end
        if (!lock) begin
            $display("no lock within %0d reference cycles, search_fail %b", LOCK_LIMIT_CYCLES, search_fail);
        end else begin
            $display("lock at %0.1f ns, %0.2f us after enable", locked_at, (locked_at - enabled_at) / 1000.0);

            // Measure CLK_OUT's period over 1000 cycles
            @(posedge clk_out);
            edge_at = $realtime;
            shortest = 1.0e9;
            longest = 0.0;
            repeat (1000) begin
                @(posedge clk_out);
                period = $realtime - edge_at;
                edge_at = $realtime;
                if (period < shortest)
                    shortest = period;
                if (period > longest)
                    longest = period;
            end
            $display("CLK_OUT period %0.3f to %0.3f ns over 1000 cycles", shortest, longest);

            // Let two frequency counts pass, then read COUNT low and high
            repeat (256) @(posedge ref_in);
            read_register(3'd4, count_low);
            read_register(3'd5, count_high);
            $display("freq_count %0d, %0.2f MHz, lock %b, lol %b, duty_pass %b", {count_high[3:0], count_low},
                     {count_high[3:0], count_low} * 1.5625, lock, lol, duty_pass);
        end
        $finish;
    end

endmodule

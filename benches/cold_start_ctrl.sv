// Logic wrapper for the cold-start deck

`timescale 1ps / 1ps

// ngspice's d_cosim takes the ports in order, most significant bit first, so the
// wrapper has one input and one output vector and nothing else.
module cold_start_ctrl #(
    parameter int RESET_EDGES = 2,
    parameter int WRITE_EDGE  = 6,
    parameter int LIMIT_CYCLES = 600,
    parameter int HOLD_CYCLES = 5,
    parameter int REPORT_CYCLES = 25
) (
    input  wire  [6:0]  sense,
    output logic [25:0] drive
);

    localparam logic [7:0] CTRL_ENABLE = 8'h17;
    localparam logic [2:0] COUNT = 3'd3;

    logic ref_clk, fb_clk, cnt_clk, mon_lo, mon_hi, slip_up, slip_dn;
    assign {ref_clk, fb_clk, cnt_clk, mon_lo, mon_hi, slip_up, slip_dn} = sense;

    logic        rst_n = 1'b1;
    logic [2:0]  reg_addr = 3'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic [2:0]  band;
    logic [1:0]  nsel, icp;
    logic        preset, en, lock, lol, duty_pass, search_fail;
    logic [11:0] freq_count;

    dobrix_ctrl dut (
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

    // Stop the run this many cycles after lock, a failed search or the limit
    logic done = 1'b0;

    assign drive = {en, preset, band, nsel, icp, lock, lol, search_fail, done, duty_pass, freq_count};

    // Pull reset low once the simulation runs, so that every flop sees its edge.
    // The CNT_CLK flops have no clock before EN, so they rely on this edge alone.
    initial #1 rst_n = 1'b0;

    // Release reset, then write CTRL once (enable, automatic band, N = 10, relock)
    int edges = 0;
    int cycle = -1;
    int held = 0;
    real edge_time = 0.0;
    int events;

    initial events = $fopen("cold_start_events.txt", "w");

    always @(posedge ref_clk) begin
        edges     <= edges + 1;
        edge_time <= $realtime;
        if (edges == RESET_EDGES)
            rst_n <= 1'b1;
        reg_we    <= edges == WRITE_EDGE - 1;
        reg_wdata <= edges == WRITE_EDGE - 1 ? CTRL_ENABLE : 8'd0;
        if (reg_we) begin
            cycle <= 0;
            $fdisplay(events, "write %0d %.0f", 0, $realtime);
        end else if (cycle >= 0) begin
            cycle <= cycle + 1;
        end

        // Record each trial's count and each lock window's sum as the sequencer takes them
        if (cycle >= 0 && dut.state == COUNT && dut.timer == 7'd31)
            $fdisplay(events, "trial %0d %.0f %0d %0d", cycle + 1, $realtime, dut.trial, dut.trial_count);
        if (cycle >= 0 && dut.window_end)
            $fdisplay(events, "window %0d %.0f %0d", cycle + 1, $realtime, dut.sum);

        // Count to the end of the run
        if (lock || search_fail)
            held <= held + 1;
        if (held == HOLD_CYCLES || cycle == LIMIT_CYCLES) begin
            done <= 1'b1;
            $fdisplay(events, "done %0d %.0f", cycle + 1, $realtime);
        end
        if (cycle >= 0 && (cycle + 1) % REPORT_CYCLES == 0)
            $fdisplay(events, "cycle %0d %.0f", cycle + 1, $realtime);
        $fflush(events);
    end

    // Record the outputs that change, half a cycle after the edge that changed them
    logic [2:0]  band_seen = 3'd0;
    logic        en_seen = 1'b0, preset_seen = 1'b1, lock_seen = 1'b0, fail_seen = 1'b0, lol_seen = 1'b0;
    logic [11:0] count_seen = 12'd0;

    always @(negedge ref_clk) begin
        if (cycle >= 0) begin
            if (en != en_seen)
                $fdisplay(events, "en %0d %.0f %0d", cycle, edge_time, en);
            if (preset != preset_seen)
                $fdisplay(events, "preset %0d %.0f %0d", cycle, edge_time, preset);
            if (band != band_seen)
                $fdisplay(events, "band %0d %.0f %0d", cycle, edge_time, band);
            if (lock != lock_seen)
                $fdisplay(events, "lock %0d %.0f %0d", cycle, edge_time, lock);
            if (lol != lol_seen)
                $fdisplay(events, "lol %0d %.0f %0d", cycle, edge_time, lol);
            if (search_fail != fail_seen)
                $fdisplay(events, "search_fail %0d %.0f %0d", cycle, edge_time, search_fail);
            if (freq_count != count_seen)
                $fdisplay(events, "freq_count %0d %.0f %0d", cycle, edge_time, freq_count);
            $fflush(events);
        end
        {band_seen, en_seen, preset_seen, lock_seen, fail_seen, lol_seen, count_seen}
            <= {band, en, preset, lock, search_fail, lol, freq_count};
    end

endmodule

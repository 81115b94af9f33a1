// Reference watchdog on CNT_CLK

module ctrl_watchdog #(
    parameter int IDLE_CYCLES  = 16,
    parameter int RETURN_EDGES = 8
) (
    input  logic cnt_clk,
    input  logic rst_n,
    input  logic ref_toggle,
    output logic starved
);

    logic       seen, previous, change;
    logic [3:0] idle;
    logic [2:0] returned;

    // Bring the reference's toggle into CNT_CLK
    ctrl_sync #(.WIDTH(1)) toggle_sync (
        .clk    (cnt_clk),
        .reset_n(rst_n),
        .in     (ref_toggle),
        .out    (seen)
    );

    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n)
            previous <= 1'b0;
        else
            previous <= seen;
    end

    assign change = seen ^ previous;

    // Count CNT_CLK cycles since the last reference edge. The flag is set after
    // IDLE_CYCLES without one and cleared only after RETURN_EDGES have been seen,
    // so the REF_CLK side always has time to take it through its synchronizer.
    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            idle     <= '0;
            returned <= '0;
            starved  <= 1'b0;
        end else begin
            if (change)
                idle <= '0;
            else if (idle != 4'(IDLE_CYCLES - 1))
                idle <= idle + 4'd1;

            if (!starved) begin
                returned <= '0;
                if (!change && idle == 4'(IDLE_CYCLES - 1))
                    starved <= 1'b1;
            end else if (change) begin
                returned <= returned + 3'd1;
                if (returned == 3'(RETURN_EDGES - 1))
                    starved <= 1'b0;
            end
        end
    end

endmodule

// CNT_CLK edge counter

module ctrl_counter #(
    parameter int WIDTH = 6
) (
    input  logic             cnt_clk,
    input  logic             rst_n,
    input  logic             ref_clk,
    input  logic             reset_n,
    output logic [WIDTH-1:0] delta
);

    logic [WIDTH-1:0] binary, binary_next, gray;
    logic [WIDTH-1:0] sampled, previous, sampled_binary;

    // Count in the CNT_CLK domain and publish the count in Gray code.
    // Only these two registers run on CNT_CLK, so that the fast domain stays a
    // WIDTH-bit incrementer. Its reset is released asynchronously to CNT_CLK,
    // which is harmless because only differences of the count are used.
    assign binary_next = binary + 1'b1;

    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // Bring the Gray count into REF_CLK
    ctrl_sync #(.WIDTH(WIDTH)) gray_sync (
        .clk    (ref_clk),
        .reset_n(reset_n),
        .in     (gray),
        .out    (sampled)
    );

    // Convert to binary and difference once a reference cycle
    for (genvar i = 0; i < WIDTH; i++) begin : to_binary
        assign sampled_binary[i] = ^sampled[WIDTH-1:i];
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            previous <= '0;
        else
            previous <= sampled_binary;
    end

    assign delta = sampled_binary - previous;

endmodule

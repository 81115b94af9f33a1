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

    logic [WIDTH-1:0] gray, gray_next, lowest, flip;
    logic [WIDTH-1:0] sampled, previous, sampled_binary;

    // Count in Gray code in the CNT_CLK domain. One register both counts and publishes the count, so the
    // fast domain keeps WIDTH flops and one bit changes at each edge. Its reset is released asynchronously
    // to CNT_CLK, which is harmless because only differences of the count are used.
    // With even parity the lowest bit flips, with odd parity the bit above the lowest one set, or the top
    // bit where that one is the top bit or the one below it.
    assign lowest    = gray & (~gray + 1'b1);
    assign flip      = ^gray ? (lowest << 1) | {lowest[WIDTH-1], {(WIDTH - 1){1'b0}}} : WIDTH'(1);
    assign gray_next = gray ^ flip;

    always_ff @(posedge cnt_clk or negedge rst_n) begin
        if (!rst_n)
            gray <= '0;
        else
            gray <= gray_next;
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

// Two-flop synchronizer

module ctrl_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first <= '0;
            out   <= '0;
        end else begin
            first <= in;
            out   <= first;
        end
    end

endmodule

module fb_counter #(
    parameter int WIDTH = 9
) (
    input  logic             fb_clk,
    input  logic             reset_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    assign next = count + 1'b1;

    // gray is a flop of its own, so exactly one bit moves on each fb_clk edge
    always_ff @(posedge fb_clk or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= next;
            gray <= next ^ (next >> 1);
        end

endmodule

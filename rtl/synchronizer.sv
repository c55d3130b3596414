module synchronizer #(
    parameter int WIDTH = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] data,
    output logic [WIDTH-1:0] synced
);

    logic [WIDTH-1:0] capture;

    if (FALLING) begin : on_fall
        always_ff @(negedge clock or negedge reset_n)
            if (!reset_n) begin
                capture <= '0;
                synced <= '0;
            end else begin
                capture <= data;
                synced <= capture;
            end
    end else begin : on_rise
        always_ff @(posedge clock or negedge reset_n)
            if (!reset_n) begin
                capture <= '0;
                synced <= '0;
            end else begin
                capture <= data;
                synced <= capture;
            end
    end

endmodule

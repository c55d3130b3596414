module ref_monitor (
    input  logic       div4_clk,
    input  logic       reset_n,
    input  logic       arm,
    input  logic       ref_toggle,
    input  logic [4:0] half_n,
    output logic       lost
);

    logic       armed;
    logic       toggle_seen;
    logic [4:0] half_n_seen;
    logic       toggle_last;
    logic [4:0] limit;
    logic [4:0] count;

    synchronizer #(.WIDTH(7)) crossing (
        .clock(div4_clk),
        .reset_n(reset_n),
        .data({half_n, arm, ref_toggle}),
        .synced({half_n_seen, armed, toggle_seen})
    );

    // the limit is taken only while disarmed, and the reference domain holds
    // half_n still for several cycles before it arms the monitor. limit holds
    // half_n - 1, so the compare needs no adder at the div4_clk rate
    always_ff @(posedge div4_clk or negedge reset_n)
        if (!reset_n) begin
            toggle_last <= 1'b0;
            limit <= 5'd9;
            count <= '0;
            lost <= 1'b0;
        end else begin
            toggle_last <= toggle_seen;
            if (!armed) begin
                limit <= half_n_seen - 1'b1;
                count <= '0;
                lost <= 1'b0;
            end else if (toggle_seen != toggle_last) begin
                count <= 5'd1;
            end else if (!lost) begin
                count <= count + 1'b1;
                if (count == limit)
                    lost <= 1'b1;
            end
        end

endmodule

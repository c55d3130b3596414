module window_counter #(
    parameter int WIDTH = 9,
    parameter int SETTLE = 8,
    parameter int LENGTH = 64
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             restart,
    input  logic [WIDTH-1:0] fb_gray,
    output logic             counted,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] fb_count;
    logic [WIDTH-1:0] opened;
    logic [6:0]       cycle;
    logic             settling;
    logic             counted_late;

    for (genvar i = 0; i < WIDTH; i++) begin : decode
        assign fb_count[i] = ^(fb_gray >> i);
    end

    // fb_gray was sampled on the falling edge of ref_logic, so the window
    // opens and closes half a reference period away from the locked fb_clk edges
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            cycle <= '0;
            settling <= 1'b1;
            opened <= '0;
            count <= '0;
            counted <= 1'b0;
        end else if (restart) begin
            cycle <= '0;
            settling <= 1'b1;
            counted <= 1'b0;
        end else begin
            counted <= 1'b0;
            if (settling && cycle == 7'(SETTLE - 1)) begin
                settling <= 1'b0;
                cycle <= '0;
                opened <= fb_count;
            end else if (!settling && cycle == 7'(LENGTH - 1)) begin
                cycle <= '0;
                opened <= fb_count;
                count <= fb_count - opened;
                counted <= 1'b1;
            end else begin
                cycle <= cycle + 1'b1;
            end
        end

    // done trails the window by two cycles, so a reference loss that lands
    // inside a window is seen before that window is judged
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            counted_late <= 1'b0;
            done <= 1'b0;
        end else if (restart) begin
            counted_late <= 1'b0;
            done <= 1'b0;
        end else begin
            counted_late <= counted;
            done <= counted_late;
        end

endmodule

`timescale 1ns / 1ps

module reset_tb;

    logic       ref_logic = 1'b0;
    logic       fb_clk = 1'b0;
    logic       div4_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] address = 4'h2;
    logic [5:0] write_data = 6'd0;
    logic       write = 1'b0;
    logic       read = 1'b0;

    logic [5:0] read_data;
    logic [4:0] band;
    logic [1:0] sel;
    logic [2:0] trim;
    logic       div_rst;
    logic       preset;
    logic       pfd_en;
    logic       pump_off;
    logic       pll_en;
    logic       xo_oe;
    logic       ref_lost;
    logic [5:0] status;

    easel_logic dut (.*);

    always #10 ref_logic = !ref_logic;
    always #9.7 fb_clk = !fb_clk;
    always #1.9 div4_clk = !div4_clk;

    task automatic report(input string moment);
        $display("check %s read_data %b", moment, read_data);
        $display("check %s band %b", moment, band);
        $display("check %s sel %b", moment, sel);
        $display("check %s trim %b", moment, trim);
        $display("check %s div_rst %b", moment, div_rst);
        $display("check %s preset %b", moment, preset);
        $display("check %s pfd_en %b", moment, pfd_en);
        $display("check %s pump_off %b", moment, pump_off);
        $display("check %s pll_en %b", moment, pll_en);
        $display("check %s xo_oe %b", moment, xo_oe);
        $display("check %s ref_lost %b", moment, ref_lost);
        $display("check %s status %b", moment, status);
    endtask

    initial begin
        repeat (8) @(posedge ref_logic);
        #5 report("in_reset");

        @(negedge ref_logic) rst_n = 1'b1;
        repeat (50) @(posedge ref_logic);
        #5 report("released");

        @(negedge ref_logic) read = 1'b1;
        @(negedge ref_logic) read = 1'b0;
        repeat (1100) @(posedge ref_logic);
        #5 report("qualified");

        $display("end of test");
        $finish;
    end

endmodule

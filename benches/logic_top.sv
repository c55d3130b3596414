`timescale 1ns / 1fs

module logic_top (
    input  logic        ref_logic,
    input  logic        fb_clk,
    input  logic        div4_clk,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic [5:0]  write_data,
    input  logic        write,
    input  logic        read,
    output logic [5:0]  read_data,
    output logic [23:0] probe
);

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

    // one vector, so the bench reads every pin with a single access
    assign probe = {dut.sequencing.arm, status, ref_lost, div_rst, xo_oe, pll_en,
                    pump_off, pfd_en, preset, trim, sel, band};

endmodule

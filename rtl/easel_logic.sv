module easel_logic (
    input  logic       ref_logic,
    input  logic       fb_clk,
    input  logic       div4_clk,
    input  logic       rst_n,

    input  logic [3:0] address,
    input  logic [5:0] write_data,
    input  logic       write,
    input  logic       read,
    output logic [5:0] read_data,

    output logic [4:0] band,
    output logic [1:0] sel,
    output logic [2:0] trim,
    output logic       div_rst,
    output logic       preset,
    output logic       pfd_en,
    output logic       pump_off,
    output logic       pll_en,
    output logic       xo_oe,
    output logic       ref_lost,
    output logic [5:0] status
);

    logic       ref_reset_n;
    logic       fb_reset_n;
    logic       div4_reset_n;

    logic [8:0] fb_gray;
    logic [8:0] fb_gray_seen;
    logic       window_restart;
    logic       window_counted;
    logic       window_done;
    logic [8:0] window_count;

    logic       lost;
    logic       lost_seen;
    logic       arm;
    logic       ref_toggle;
    logic [3:0] modulus;

    logic [1:0] rate;
    logic [1:0] view;
    logic [3:0] view_modulus;
    logic [4:0] view_band;
    logic [2:0] view_trim;
    logic [3:0] fail;
    logic       standby;
    logic       calibrate;
    logic       reload;
    logic       status_read;
    logic       store;
    logic [1:0] store_rate;
    logic [4:0] store_band;
    logic       store_fail;
    logic       calibrate_taken;
    logic [5:0] flags;

    // resets
    reset_sync ref_reset (.clock(ref_logic), .reset_n(rst_n), .domain_reset_n(ref_reset_n));
    reset_sync fb_reset (.clock(fb_clk), .reset_n(rst_n), .domain_reset_n(fb_reset_n));
    reset_sync div4_reset (.clock(div4_clk), .reset_n(rst_n), .domain_reset_n(div4_reset_n));

    // fb_clk count
    fb_counter counter (.fb_clk(fb_clk), .reset_n(fb_reset_n), .gray(fb_gray));

    synchronizer #(.WIDTH(9), .FALLING(1'b1)) fb_crossing (
        .clock(ref_logic),
        .reset_n(ref_reset_n),
        .data(fb_gray),
        .synced(fb_gray_seen)
    );

    window_counter window (
        .clock(ref_logic),
        .reset_n(ref_reset_n),
        .restart(window_restart),
        .fb_gray(fb_gray_seen),
        .counted(window_counted),
        .done(window_done),
        .count(window_count)
    );

    // reference loss
    ref_monitor monitor (
        .div4_clk(div4_clk),
        .reset_n(div4_reset_n),
        .arm(arm),
        .ref_toggle(ref_toggle),
        .half_n({modulus, 1'b0}),
        .lost(lost)
    );

    synchronizer lost_crossing (
        .clock(ref_logic),
        .reset_n(ref_reset_n),
        .data(lost),
        .synced(lost_seen)
    );

    // control
    registers control (
        .clock(ref_logic),
        .reset_n(ref_reset_n),
        .address(address),
        .write_data(write_data),
        .write(write),
        .read(read),
        .read_data(read_data),
        .store(store),
        .store_rate(store_rate),
        .store_band(store_band),
        .store_fail(store_fail),
        .calibrate_taken(calibrate_taken),
        .status(flags),
        .view(view),
        .rate(rate),
        .view_modulus(view_modulus),
        .view_band(view_band),
        .view_trim(view_trim),
        .fail(fail),
        .standby(standby),
        .calibrate(calibrate),
        .reload(reload),
        .status_read(status_read)
    );

    sequencer sequencing (
        .clock(ref_logic),
        .reset_n(ref_reset_n),
        .lost_seen(lost_seen),
        .window_counted(window_counted),
        .window_done(window_done),
        .window_count(window_count),
        .rate(rate),
        .view_modulus(view_modulus),
        .view_band(view_band),
        .view_trim(view_trim),
        .fail(fail),
        .standby(standby),
        .calibrate(calibrate),
        .reload(reload),
        .status_read(status_read),
        .view(view),
        .store(store),
        .store_rate(store_rate),
        .store_band(store_band),
        .store_fail(store_fail),
        .calibrate_taken(calibrate_taken),
        .window_restart(window_restart),
        .band(band),
        .modulus(modulus),
        .trim(trim),
        .preset(preset),
        .pfd_en(pfd_en),
        .pll_en(pll_en),
        .xo_oe(xo_oe),
        .div_rst(div_rst),
        .arm(arm),
        .ref_toggle(ref_toggle),
        .status(flags)
    );

    // pins
    assign sel = modulus[1:0] + 2'd3;

    // the monitor's flop drives these directly, because the reference
    // domain has no clock while the reference is gone
    assign pump_off = lost;
    assign ref_lost = lost;
    assign status = {flags[5:4], flags[3] & !lost, flags[2:0]};

endmodule

module sequencer (
    input  logic       clock,
    input  logic       reset_n,

    input  logic       lost_seen,
    input  logic       window_counted,
    input  logic       window_done,
    input  logic [8:0] window_count,

    input  logic [1:0] rate,
    input  logic [3:0] view_modulus,
    input  logic [4:0] view_band,
    input  logic [2:0] view_trim,
    input  logic [3:0] fail,
    input  logic       standby,
    input  logic       calibrate,
    input  logic       reload,
    input  logic       status_read,

    output logic [1:0] view,
    output logic       store,
    output logic [1:0] store_rate,
    output logic [4:0] store_band,
    output logic       store_fail,
    output logic       calibrate_taken,
    output logic       window_restart,

    output logic [4:0] band,
    output logic [3:0] modulus,
    output logic [2:0] trim,
    output logic       preset,
    output logic       pfd_en,
    output logic       pll_en,
    output logic       xo_oe,
    output logic       div_rst,
    output logic       arm,
    output logic       ref_toggle,
    output logic [5:0] status
);

    localparam logic [8:0] TARGET = 9'd64;
    localparam logic [8:0] TOLERANCE = 9'd4;

    typedef enum logic [2:0] {
        QUALIFY,
        SEARCH,
        PRESET,
        CLOSED,
        PARKED,
        STANDBY
    } state_t;

    state_t     state;
    state_t     state_next;
    state_t     settled;
    logic [9:0] cycles;
    logic [2:0] holdoff;
    logic       rate_fail;

    logic [1:0] search_rate;
    logic [2:0] step;
    logic [4:0] result;
    logic [4:0] trial;
    logic [4:0] last_trial;
    logic [8:0] last_count;
    logic [4:0] next_result;
    logic [4:0] next_trial;
    logic [8:0] count_error;
    logic [8:0] last_error;
    logic       search_end;

    logic       xtal_ready;
    logic       cal_done;
    logic       locked;
    logic       good;
    logic       lock_lost;
    logic       ref_lost;

    assign rate_fail = fail[rate];
    assign view = state == SEARCH ? search_rate : rate;
    assign status = {ref_lost, lock_lost, locked, |fail, cal_done, xtal_ready};

    // state
    always_comb begin
        if (standby)
            settled = STANDBY;
        else if (calibrate)
            settled = SEARCH;
        else if (rate_fail)
            settled = PARKED;
        else
            settled = CLOSED;

        state_next = state;
        case (state)
            QUALIFY:
                if (cycles == 10'd1023 && cal_done)
                    state_next = PRESET;
                else if (cycles == 10'd1023)
                    state_next = SEARCH;
            SEARCH:
                if (search_end)
                    state_next = PRESET;
            PRESET:
                if (cycles == 10'd7)
                    state_next = settled;
            CLOSED:
                if (lost_seen)
                    state_next = QUALIFY;
                else if (settled != CLOSED)
                    state_next = settled;
            PARKED:
                if (settled == CLOSED)
                    state_next = PRESET;
                else if (settled != PARKED)
                    state_next = settled;
            STANDBY:
                if (!standby && calibrate)
                    state_next = SEARCH;
                else if (!standby)
                    state_next = PRESET;
            default:
                state_next = QUALIFY;
        endcase
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= QUALIFY;
            cycles <= '0;
            xtal_ready <= 1'b0;
        end else begin
            state <= state_next;
            cycles <= state_next == state ? cycles + 1'b1 : '0;
            if (state_next == QUALIFY)
                xtal_ready <= 1'b0;
            else if (state == QUALIFY)
                xtal_ready <= 1'b1;
        end

    // band search
    assign count_error = window_count >= TARGET ? window_count - TARGET : TARGET - window_count;
    assign last_error = last_count >= TARGET ? last_count - TARGET : TARGET - last_count;
    assign search_end = state == SEARCH && window_counted && step == 3'd5 && search_rate == 2'd3;

    always_comb begin
        next_result = window_count <= TARGET ? trial : result;
        if (step == 3'd4) begin
            if (window_count > TARGET)
                next_trial = trial - 1'b1;
            else if (trial == 5'd31)
                next_trial = trial;
            else
                next_trial = trial + 1'b1;
        end else begin
            next_trial = next_result | (5'b01000 >> step);
        end
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            search_rate <= '0;
            step <= '0;
            result <= '0;
            trial <= 5'b10000;
            last_trial <= '0;
            last_count <= '0;
            store <= 1'b0;
            store_rate <= '0;
            store_band <= '0;
            store_fail <= 1'b0;
            cal_done <= 1'b0;
            calibrate_taken <= 1'b0;
        end else begin
            store <= 1'b0;
            calibrate_taken <= 1'b0;
            if (state != SEARCH && state_next == SEARCH) begin
                search_rate <= '0;
                step <= '0;
                result <= '0;
                trial <= 5'b10000;
                cal_done <= 1'b0;
                calibrate_taken <= 1'b1;
            end else if (state == SEARCH && window_counted) begin
                if (step != 3'd5) begin
                    result <= next_result;
                    trial <= next_trial;
                    last_trial <= trial;
                    last_count <= window_count;
                    step <= step + 1'b1;
                end else begin

                    // the nearer of the pair that straddles the target
                    store <= 1'b1;
                    store_rate <= search_rate;
                    if (count_error < last_error) begin
                        store_band <= trial;
                        store_fail <= count_error > TOLERANCE;
                    end else begin
                        store_band <= last_trial;
                        store_fail <= last_error > TOLERANCE;
                    end

                    search_rate <= search_rate + 1'b1;
                    step <= '0;
                    result <= '0;
                    trial <= 5'b10000;
                    if (search_rate == 2'd3)
                        cal_done <= 1'b1;
                end
            end
        end

    // lock windows
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            locked <= 1'b0;
            good <= 1'b0;
            lock_lost <= 1'b0;
            ref_lost <= 1'b0;
        end else begin
            if (status_read) begin
                lock_lost <= 1'b0;
                ref_lost <= 1'b0;
            end
            if (lost_seen)
                ref_lost <= 1'b1;

            if (state != CLOSED || state_next != CLOSED || reload || lost_seen) begin
                locked <= 1'b0;
                good <= 1'b0;
            end else if (window_done) begin
                if (window_count == TARGET) begin
                    good <= 1'b1;
                    if (good)
                        locked <= 1'b1;
                end else begin
                    good <= 1'b0;
                    if (locked) begin
                        locked <= 1'b0;
                        lock_lost <= 1'b1;
                    end
                end
            end
        end

    // analog controls
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            band <= 5'd16;
            modulus <= 4'd5;
            trim <= 3'd3;
            preset <= 1'b0;
            pfd_en <= 1'b0;
            pll_en <= 1'b0;
            xo_oe <= 1'b0;
            div_rst <= 1'b1;
            arm <= 1'b0;
            holdoff <= '0;
            ref_toggle <= 1'b0;
            window_restart <= 1'b0;
        end else begin
            band <= state == SEARCH ? trial : view_band;
            modulus <= view_modulus;
            trim <= view_trim;
            preset <= state_next == SEARCH || state_next == PRESET || state_next == PARKED;
            pfd_en <= state_next == CLOSED;
            pll_en <= state_next != STANDBY && (state_next != QUALIFY || cal_done);
            xo_oe <= state_next != STANDBY && state_next != QUALIFY;
            div_rst <= state_next == STANDBY || (state_next == QUALIFY && !cal_done);
            ref_toggle <= !ref_toggle;

            // the monitor stays disarmed while n settles after a load
            if (state_next != CLOSED || reload)
                holdoff <= 3'd4;
            else if (holdoff != 3'd0)
                holdoff <= holdoff - 1'b1;
            arm <= state_next == CLOSED && holdoff == 3'd0 && !reload;

            window_restart <= state_next != state
                || (state == SEARCH && window_counted)
                || (state == CLOSED && reload);
        end

endmodule

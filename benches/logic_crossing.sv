`timescale 1ns / 1fs

// Simulation model of rtl/synchronizer.sv for the logic bench. Its first flop
// resolves at random when its input moves within APERTURE of the sampling edge,
// on either side, which zero-delay simulation would otherwise hide.
module synchronizer #(
    parameter int WIDTH = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] data,
    output logic [WIDTH-1:0] synced
);

    localparam realtime APERTURE = 0.025;

    logic [WIDTH-1:0] capture;
    logic [WIDTH-1:0] previous;
    logic [WIDTH-1:0] sample;
    realtime          changed [WIDTH];
    realtime          sampled;
    integer           seed;
    integer           resolutions;
    wire              active = FALLING ? !clock : clock;

    initial begin
        if (!$value$plusargs("crossing_seed=%d", seed))
            seed = 1;
        seed = seed + WIDTH + (FALLING ? 100 : 0);
        resolutions = 0;
        sampled = -1.0e9;
        previous = data;
        for (int i = 0; i < WIDTH; i++)
            changed[i] = -1.0e9;
    end

    // input moves just after the edge: the flop may still take the new value
    always @(data) begin
        for (int i = 0; i < WIDTH; i++)
            if (data[i] !== previous[i]) begin
                changed[i] = $realtime;
                if (reset_n && $realtime - sampled < APERTURE) begin
                    resolutions = resolutions + 1;
                    if ($random(seed) & 1)
                        capture[i] <= data[i];
                end
            end
        previous = data;
    end

    // input moved just before the edge: the flop may keep the old value
    always @(posedge active or negedge reset_n)
        if (!reset_n) begin
            capture <= '0;
            synced <= '0;
        end else begin
            sample = data;
            for (int i = 0; i < WIDTH; i++) begin

                // a change in this same time step whose process has not run yet
                if (data[i] !== previous[i]) begin
                    changed[i] = $realtime;
                    previous[i] = data[i];
                end
                if ($realtime - changed[i] < APERTURE) begin
                    resolutions = resolutions + 1;
                    if ($random(seed) & 1)
                        sample[i] = !data[i];
                end
            end
            sampled = $realtime;
            capture <= sample;
            synced <= capture;
        end

endmodule

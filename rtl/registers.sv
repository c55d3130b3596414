module registers (
    input  logic        clock,
    input  logic        reset_n,

    input  logic [3:0]  address,
    input  logic [5:0]  write_data,
    input  logic        write,
    input  logic        read,
    output logic [5:0]  read_data,

    input  logic        store,
    input  logic [1:0]  store_rate,
    input  logic [4:0]  store_band,
    input  logic        store_fail,
    input  logic        calibrate_taken,
    input  logic [5:0]  status,
    input  logic [1:0]  view,

    output logic [1:0]  rate,
    output logic [3:0]  view_modulus,
    output logic [4:0]  view_band,
    output logic [2:0]  view_trim,
    output logic [3:0]  fail,
    output logic        standby,
    output logic        calibrate,
    output logic        reload,
    output logic        status_read
);

    localparam logic [3:0] RATE = 4'h0;
    localparam logic [3:0] CONTROL = 4'h1;
    localparam logic [3:0] STATUS = 4'h2;
    localparam logic [3:0] FAIL = 4'h3;

    logic [3:0] modulus [4];
    logic [4:0] band [4];
    logic [2:0] trim [4];
    logic       current;

    assign view_modulus = modulus[view];
    assign view_band = band[view];
    assign view_trim = trim[view];

    // a write to the running rate's n, band or trim is a load like a rate write
    assign current = address[1:0] == rate && address[3:2] != 2'b00;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            rate <= 2'd0;
            standby <= 1'b0;
            calibrate <= 1'b0;
            reload <= 1'b0;
            for (int i = 0; i < 4; i++) begin
                modulus[i] <= 4'(5 + i);
                band[i] <= 5'd16;
                trim[i] <= 3'd3;
                fail[i] <= 1'b0;
            end
        end else begin
            reload <= write && (address == RATE || current);
            if (calibrate_taken)
                calibrate <= 1'b0;
            if (store) begin
                band[store_rate] <= store_band;
                fail[store_rate] <= store_fail;
            end

            if (write) begin
                case (address[3:2])
                    2'b00:
                        case (address)
                            RATE: rate <= write_data[1:0];
                            CONTROL: begin
                                standby <= write_data[0];
                                if (write_data[1])
                                    calibrate <= 1'b1;
                            end
                            default: ;
                        endcase
                    2'b01: modulus[address[1:0]] <= write_data[5:2];

                    // a band given over the bus replaces the search's and clears its miss
                    2'b10: begin
                        band[address[1:0]] <= write_data[4:0];
                        fail[address[1:0]] <= 1'b0;
                    end
                    default: trim[address[1:0]] <= write_data[2:0];
                endcase
            end
        end

    // status is captured on the same edge that clears its sticky bits
    assign status_read = read && address == STATUS;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            read_data <= '0;
        else if (read)
            case (address[3:2])
                2'b00:
                    case (address)
                        RATE: read_data <= {4'd0, rate};
                        CONTROL: read_data <= {4'd0, calibrate, standby};
                        STATUS: read_data <= status;
                        FAIL: read_data <= {2'd0, fail};
                        default: read_data <= '0;
                    endcase
                2'b01: read_data <= {modulus[address[1:0]], 2'd0};
                2'b10: read_data <= {1'd0, band[address[1:0]]};
                default: read_data <= {3'd0, trim[address[1:0]]};
            endcase

endmodule

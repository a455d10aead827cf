`timescale 1ns/1ps
// Register block on the synchronous bus, read data registered, with a sticky reference-loss bit
module registers #(
    parameter int COUNT_BITS = 13,
    parameter int FRACTION_BITS = 5,
    parameter int BAND_WINDOW = 256,
    parameter int TRIM_MULTIPLE = 3,
    parameter int PRESET_COARSE = 16,
    parameter int PRESET_MEDIUM = 16,
    parameter int PRESET_FINE = 47,
    parameter int WINDOW_MIN = 16
) (
    input  logic                     clock,
    input  logic                     reset_n,
    input  logic [5:0]               address,
    input  logic [15:0]              write_data,
    input  logic                     write,
    output logic [15:0]              read_data,

    // control and settings
    output logic                     standby,
    output logic                     skip_ratio,
    output logic                     force_codes,
    output logic                     hold_filter,
    output logic [4:0]               force_coarse,
    output logic [4:0]               force_medium,
    output logic [6:0]               force_fine,
    output logic [COUNT_BITS-1:0]    band_window,
    output logic [2:0]               trim_multiple,
    output logic                     write_ratio,
    output logic                     write_units,

    // status
    input  logic                     lock,
    input  logic                     ref_fault,
    input  logic                     trim_fault,
    input  logic                     ref_lost,
    input  logic                     dco_fault,
    input  logic                     calibrated,
    input  logic                     dco_enable,
    input  logic                     divider_run,
    input  logic [3:0]               state,
    input  logic [1:0]               failures,
    input  logic [4:0]               coarse,
    input  logic [4:0]               medium_code,
    input  logic [6:0]               fine_code,
    input  logic [FRACTION_BITS+6:0] accumulator,
    input  logic [6:0]               ratio,
    input  logic [4:0]               units,
    input  logic [4:0]               start_code,
    input  logic [COUNT_BITS-1:0]    low_count,
    input  logic [COUNT_BITS-1:0]    high_count,
    input  logic [COUNT_BITS-1:0]    last_count,
    input  logic signed [7:0]        window_sum,
    input  logic [7:0]               calibrations,
    input  logic [7:0]               release_code
);

    localparam logic [5:0] CONTROL = 6'h00, STATUS = 6'h01, CODES = 6'h02, FINE = 6'h03,
                           ACCUMULATOR = 6'h04, RATIO = 6'h05, UNITS = 6'h06, START_CODE = 6'h07,
                           TRIM_LOW = 6'h08, TRIM_HIGH = 6'h09, LAST_COUNT = 6'h0a, BAND_WINDOW_REGISTER = 6'h0b,
                           TRIM_MULTIPLE_REGISTER = 6'h0c, WINDOW_SUM = 6'h0d, CALIBRATIONS = 6'h0e,
                           RELEASE_CODE = 6'h0f;

    // windows kept between WINDOW_MIN and the counter's full scale
    function automatic logic [COUNT_BITS-1:0] window_value(input logic [15:0] value);
        if (value < 16'(WINDOW_MIN)) return COUNT_BITS'(WINDOW_MIN);
        if (value > 16'((1 << COUNT_BITS) - 1)) return '1;
        return value[COUNT_BITS-1:0];
    endfunction

    // ref_lost as the logic saw it, kept until a 1 is written to its status bit
    logic ref_lost_seen;

    assign write_ratio = write && address == RATIO;
    assign write_units = write && address == UNITS;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            standby <= 1'b0;
            skip_ratio <= 1'b0;
            force_codes <= 1'b0;
            hold_filter <= 1'b0;
            force_coarse <= 5'(PRESET_COARSE);
            force_medium <= 5'(PRESET_MEDIUM);
            force_fine <= 7'(PRESET_FINE);
            band_window <= COUNT_BITS'(BAND_WINDOW);
            trim_multiple <= 3'(TRIM_MULTIPLE);
            read_data <= '0;
            ref_lost_seen <= 1'b0;
        end else begin
            if (ref_lost) ref_lost_seen <= 1'b1;
            else if (write && address == STATUS && write_data[14]) ref_lost_seen <= 1'b0;

            if (write) begin
                case (address)
                    CONTROL: {hold_filter, force_codes, skip_ratio, standby} <= write_data[3:0];
                    CODES: {force_coarse, force_medium} <= {write_data[12:8], write_data[4:0]};
                    FINE: force_fine <= write_data[6:0];
                    BAND_WINDOW_REGISTER: band_window <= window_value(write_data);
                    TRIM_MULTIPLE_REGISTER: trim_multiple <= (write_data == 16'd0) ? 3'd1
                                            : (write_data > 16'd7) ? 3'd7 : write_data[2:0];
                    default: ;
                endcase
            end

            case (address)
                CONTROL: read_data <= {12'd0, hold_filter, force_codes, skip_ratio, standby};
                STATUS: read_data <= {1'b0, ref_lost_seen, failures, state, divider_run, dco_enable, calibrated,
                                      dco_fault, ref_lost, trim_fault, ref_fault, lock};
                CODES: read_data <= {3'd0, coarse, 3'd0, medium_code};
                FINE: read_data <= {9'd0, fine_code};
                ACCUMULATOR: read_data <= 16'(accumulator);
                RATIO: read_data <= {9'd0, ratio};
                UNITS: read_data <= {11'd0, units};
                START_CODE: read_data <= {11'd0, start_code};
                TRIM_LOW: read_data <= 16'(low_count);
                TRIM_HIGH: read_data <= 16'(high_count);
                LAST_COUNT: read_data <= 16'(last_count);
                BAND_WINDOW_REGISTER: read_data <= 16'(band_window);
                TRIM_MULTIPLE_REGISTER: read_data <= {13'd0, trim_multiple};
                WINDOW_SUM: read_data <= 16'(window_sum);
                CALIBRATIONS: read_data <= {8'd0, calibrations};
                RELEASE_CODE: read_data <= {8'd0, release_code};
                default: read_data <= '0;
            endcase
        end
    end

endmodule

`timescale 1ns/1ps
// Proportional trim, band check and starting medium code
//
// The tap is counted with the medium bank at 0 and at 31; their difference, the span, sets the number of
// proportional units and, less an eighth of it at each end, tells whether the lock count lies in_band the
// band. Outside it the coarse code steps once toward the target and a shorter count at medium 16
// predicts both ends in the new band. The starting medium code of acquire is interpolated between the
// two ends. Both quotients come from one shift-subtract divider of six quotient bits.
module prop_trim #(
    parameter int COUNT_BITS = 13,
    parameter int CONFIRM_WINDOW = 512,
    parameter int TRIM_MULTIPLE = 3,
    parameter int SPAN_MIN = 10,
    parameter int SPAN_MAX = 40,
    parameter int TRIM_CONSTANT = 176,      // 11, 14 and 10 units at tt, slow and fast
    parameter int TRIM_FAULT_UNITS = 8,
    parameter int PROP_UNITS_MIN = 4,
    parameter int PROP_UNITS_MAX = 16,
    parameter int PRESET_PROP_UNITS = 8,
    parameter int PRESET_MEDIUM = 16
) (
    input  logic                  clock,
    input  logic                  reset_n,
    input  logic                  start,
    input  logic [4:0]            start_coarse,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count,
    input  logic [2:0]            trim_multiple,    // trim window in confirm windows
    input  logic                  write_units,
    input  logic [15:0]           write_value,
    output logic                  count_wanted,
    output logic [COUNT_BITS-1:0] window,
    output logic [4:0]            coarse,
    output logic [4:0]            medium_trial,
    output logic                  finished,
    output logic                  failed,
    output logic                  band_step,
    output logic                  confirming,
    output logic                  span_fault,
    output logic [4:0]            units,
    output logic [4:0]            start_code,
    output logic [COUNT_BITS-1:0] low_count,
    output logic [COUNT_BITS-1:0] high_count
);

    localparam int WIDE = COUNT_BITS + 5;           // signed count arithmetic
    localparam int DIVIDE_BITS = COUNT_BITS + 7;

    localparam logic [3:0] DONE = 4'd0, COUNT_LOW = 4'd1, COUNT_HIGH = 4'd2, UNITS = 4'd3,
                           UNITS_DIVIDE = 4'd4, CHECK = 4'd5, STEP = 4'd6, CONFIRM_COUNT = 4'd7,
                           CONFIRM_CHECK = 4'd8, START_CODE = 4'd9, START_DIVIDE = 4'd10, FAILED = 4'd11;

    logic [3:0] phase;
    logic stepped;
    logic [2:0] multiple;
    logic [COUNT_BITS-1:0] middle_count;
    logic signed [WIDE-1:0] low_end;                // n0, or n0' predicted from the confirm count
    logic [DIVIDE_BITS-1:0] remainder;
    logic [DIVIDE_BITS-1:0] divisor;
    logic [5:0] quotient;
    logic [2:0] quotient_bit;

    // span, margin and the band check
    logic [COUNT_BITS-1:0] trim_window;
    logic signed [WIDE-1:0] scaled_middle, span, margin, target, predicted_low, check_low, distance;
    logic in_band, below;
    assign scaled_middle = (multiple[0] ? WIDE'(middle_count) : '0)
                           + (multiple[1] ? WIDE'(middle_count) << 1 : '0)
                           + (multiple[2] ? WIDE'(middle_count) << 2 : '0);
    always_comb begin
        trim_window = COUNT_BITS'(multiple * CONFIRM_WINDOW);
        span = WIDE'(high_count) - WIDE'(low_count);
        margin = span >>> 3;
        target = WIDE'(trim_window);
        predicted_low = scaled_middle - (span >>> 1);
        check_low = (phase == CONFIRM_CHECK) ? predicted_low : WIDE'(low_count);
        in_band = (check_low + margin <= target) && (target <= check_low + span - margin);
        below = (target < check_low + margin);
        distance = target - low_end;
    end

    // shift-subtract divider step, the divisor register shifting down a bit a cycle
    logic fits;
    assign fits = (remainder >= divisor);

    function automatic logic [4:0] clamp_units(input logic [5:0] value);
        if (value < 6'(PROP_UNITS_MIN)) return 5'(PROP_UNITS_MIN);
        if (value > 6'(PROP_UNITS_MAX)) return 5'(PROP_UNITS_MAX);
        return value[4:0];
    endfunction

    assign count_wanted = (phase == COUNT_LOW) || (phase == COUNT_HIGH) || (phase == CONFIRM_COUNT);
    assign window = (phase == CONFIRM_COUNT) ? COUNT_BITS'(CONFIRM_WINDOW) : trim_window;
    assign medium_trial = (phase == COUNT_LOW) ? 5'd0 : (phase == COUNT_HIGH) ? 5'd31 : 5'd16;
    assign finished = (phase == DONE) || (phase == FAILED);
    assign failed = (phase == FAILED);
    assign band_step = (phase == STEP);
    assign confirming = stepped && !band_step && !finished;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= DONE;
            coarse <= 5'd0;
            stepped <= 1'b0;
            multiple <= 3'(TRIM_MULTIPLE);
            span_fault <= 1'b0;
            units <= 5'(PRESET_PROP_UNITS);
            start_code <= 5'(PRESET_MEDIUM);
            low_count <= '0;
            high_count <= '0;
            middle_count <= '0;
            low_end <= '0;
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            quotient_bit <= '0;
        end else begin
            if (write_units) units <= (write_value > 16'(PROP_UNITS_MAX)) ? 5'(PROP_UNITS_MAX) : write_value[4:0];

            // one quotient bit a cycle, most significant first
            if (phase == UNITS_DIVIDE || phase == START_DIVIDE) begin
                if (fits) begin
                    remainder <= remainder - divisor;
                    quotient[quotient_bit] <= 1'b1;
                end
                divisor <= divisor >> 1;
                quotient_bit <= quotient_bit - 3'd1;
            end

            if (start) begin
                phase <= COUNT_LOW;
                coarse <= start_coarse;
                stepped <= 1'b0;
                // A register write during the trim would part the windows of its counts, so the
                // multiple is taken here and a write waits for the next trim.
                multiple <= trim_multiple;
            end else begin
                case (phase)
                    COUNT_LOW: if (count_done) begin
                        low_count <= count;
                        phase <= COUNT_HIGH;
                    end

                    COUNT_HIGH: if (count_done) begin
                        high_count <= count;
                        phase <= UNITS;
                    end

                    // units = round(TRIM_CONSTANT / span)
                    UNITS: begin
                        if (span < WIDE'(SPAN_MIN) || span > WIDE'(SPAN_MAX)) begin
                            span_fault <= 1'b1;
                            units <= 5'(TRIM_FAULT_UNITS);
                            phase <= CHECK;
                        end else begin
                            span_fault <= 1'b0;
                            remainder <= DIVIDE_BITS'(2 * TRIM_CONSTANT) + DIVIDE_BITS'(span);
                            divisor <= DIVIDE_BITS'(span) << 6;
                            quotient <= '0;
                            quotient_bit <= 3'd5;
                            phase <= UNITS_DIVIDE;
                        end
                    end

                    UNITS_DIVIDE: if (quotient_bit == 3'd0) begin
                        units <= clamp_units({quotient[5:1], fits});
                        phase <= CHECK;
                    end

                    CHECK: begin
                        low_end <= WIDE'(low_count);
                        if (in_band) phase <= START_CODE;
                        else if (below && coarse == 5'd0) phase <= FAILED;
                        else if (!below && coarse == 5'd31) phase <= FAILED;
                        else begin
                            coarse <= below ? coarse - 5'd1 : coarse + 5'd1;
                            stepped <= 1'b1;
                            phase <= STEP;
                        end
                    end

                    STEP: phase <= CONFIRM_COUNT;

                    CONFIRM_COUNT: if (count_done) begin
                        middle_count <= count;
                        phase <= CONFIRM_CHECK;
                    end

                    CONFIRM_CHECK: begin
                        low_end <= predicted_low;
                        phase <= in_band ? START_CODE : FAILED;
                    end

                    // c0 = round(31 (W - n0) / span), within 0 to 31
                    START_CODE: begin
                        if (distance <= 0) begin
                            start_code <= 5'd0;
                            phase <= DONE;
                        end else if (distance >= span) begin
                            start_code <= 5'd31;
                            phase <= DONE;
                        end else begin
                            remainder <= (DIVIDE_BITS'(distance) << 6) - (DIVIDE_BITS'(distance) << 1) + DIVIDE_BITS'(span);
                            divisor <= DIVIDE_BITS'(span) << 6;
                            quotient <= '0;
                            quotient_bit <= 3'd5;
                            phase <= START_DIVIDE;
                        end
                    end

                    START_DIVIDE: if (quotient_bit == 3'd0) begin
                        start_code <= {quotient[4:1], fits};
                        phase <= DONE;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule

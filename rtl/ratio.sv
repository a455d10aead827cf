`timescale 1ns/1ps
// Medium-to-fine ratio: closed-loop measurement and the ratio register
//
// With recentring suspended, the whole fine accumulator is averaged after a settling wait, the medium code
// steps one unit toward the side where the fine code has room while the accumulator moves by the nominal
// ratio on the same edge, and the accumulator is averaged again after a second wait. The loop takes up
// only the error of the nominal, so the two averages differ by the ratio itself. A measured or written
// ratio is clamped to its valid range, and a clamp sets the fault flag until the next load.
module ratio #(
    parameter int FRACTION_BITS = 5,
    parameter int FINE_MID = 47,
    parameter int RATIO_SETTLE = 512,
    parameter int RATIO_AVERAGE_LOG2 = 7,
    parameter int RATIO_MIN = 20,
    parameter int RATIO_MAX = 60,
    parameter int PRESET_RATIO = 33
) (
    input  logic                     clock,
    input  logic                     reset_n,
    input  logic                     start,
    input  logic                     run,
    input  logic [FRACTION_BITS+6:0] accumulator,
    input  logic [6:0]               fine_code,
    input  logic [4:0]               medium_code,
    input  logic                     write,
    input  logic [15:0]              write_value,
    output logic                     step_up,
    output logic                     step_down,
    output logic                     loss_hold,
    output logic                     finished,
    output logic [6:0]               ratio,
    output logic                     ratio_fault,
    output logic                     written
);

    localparam int SHIFT = FRACTION_BITS + RATIO_AVERAGE_LOG2;
    localparam int SUM_BITS = FRACTION_BITS + 7 + RATIO_AVERAGE_LOG2;
    localparam int TIMER_BITS = $clog2(RATIO_SETTLE + (1 << RATIO_AVERAGE_LOG2) + 1);
    localparam logic [2:0] IDLE = 3'd0, SETTLE_FIRST = 3'd1, AVERAGE_FIRST = 3'd2, STEP = 3'd3,
                           SETTLE_SECOND = 3'd4, AVERAGE_SECOND = 3'd5, RESULT = 3'd6;

    logic [2:0] phase;
    logic [TIMER_BITS-1:0] timer;
    logic [SUM_BITS-1:0] first_sum, sum;
    logic upward;

    // step toward the side with room, the other way at a medium end
    logic step_is_up;
    assign step_is_up = (fine_code >= 7'(FINE_MID)) ? (medium_code != 5'd31) : (medium_code == 5'd0);
    assign step_up = run && phase == STEP && step_is_up;
    assign step_down = run && phase == STEP && !step_is_up;

    // The step leaves the loop up to a fifth of a medium unit off, which the track gain takes a few
    // hundred decisions to absorb, so loud windows from the step to the second average are no loss.
    assign loss_hold = run && (phase == STEP || phase == SETTLE_SECOND);

    // measured ratio, rounded to whole codes
    logic signed [SUM_BITS+1:0] difference, rounded;
    always_comb begin
        difference = upward ? $signed({2'b00, first_sum}) - $signed({2'b00, sum})
                            : $signed({2'b00, sum}) - $signed({2'b00, first_sum});
        rounded = (difference + (SUM_BITS+2)'(1 << (SHIFT - 1))) >>> SHIFT;
    end

    // clamp to the valid range
    function automatic logic [7:0] clamp(input logic signed [31:0] value);
        if (value < RATIO_MIN) return {1'b1, 7'(RATIO_MIN)};
        if (value > RATIO_MAX) return {1'b1, 7'(RATIO_MAX)};
        return {1'b0, 7'(value)};
    endfunction

    logic [7:0] written_clamped;
    assign written_clamped = clamp($signed({16'd0, write_value}));

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            timer <= '0;
            first_sum <= '0;
            sum <= '0;
            upward <= 1'b0;
            finished <= 1'b0;
            ratio <= 7'(PRESET_RATIO);
            ratio_fault <= 1'b0;
            written <= 1'b0;
        end else begin
            finished <= 1'b0;
            if (write) begin
                {ratio_fault, ratio} <= written_clamped;
                written <= 1'b1;
            end

            if (start) begin
                phase <= SETTLE_FIRST;
                timer <= '0;
            end else if (run) begin
                case (phase)
                    SETTLE_FIRST, SETTLE_SECOND: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_BITS'(RATIO_SETTLE - 1)) begin
                            phase <= phase + 3'd1;
                            timer <= '0;
                            sum <= '0;
                        end
                    end

                    AVERAGE_FIRST, AVERAGE_SECOND: begin
                        timer <= timer + 1'b1;
                        sum <= sum + SUM_BITS'(accumulator);
                        if (timer == TIMER_BITS'((1 << RATIO_AVERAGE_LOG2) - 1)) begin
                            phase <= phase + 3'd1;
                            timer <= '0;
                        end
                    end

                    STEP: begin
                        first_sum <= sum;
                        upward <= step_is_up;
                        phase <= SETTLE_SECOND;
                    end

                    RESULT: begin
                        if (!write) {ratio_fault, ratio} <= clamp(32'(rounded));
                        finished <= 1'b1;
                        phase <= IDLE;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule

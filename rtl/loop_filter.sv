`timescale 1ns/1ps
// Two-gear loop filter onto the medium and fine banks
module loop_filter #(
    parameter int PRESET_MEDIUM = 16,
    parameter int PRESET_FINE = 32,
    parameter int START_GEAR = 0,          // 0 acquire, 1 track, 2 boost into track
    parameter int FRACTION_BITS = 4,       // track integral 1/16 fine code a decision
    parameter int BOOST_STAGES = 4,        // boost gains 16, 8, 4, 2 times the track gain
    parameter int BOOST_CYCLES = 12,       // logic cycles a boost stage, 24 reference cycles
    parameter int RECENTRE_LOW = 8,
    parameter int RECENTRE_HIGH = 55
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        run,               // detector decisions valid
    input  logic [1:0]  bb_pair,           // {older, newer}, 1 = DCO fast
    input  logic        loss,              // from lock_detect, back to acquire
    input  logic [6:0]  ratio,             // fine codes a medium unit
    output logic [4:0]  medium_code,
    output logic [5:0]  fine_code,
    output logic [30:0] medium_units,
    output logic [62:0] fine_units,
    output logic [1:0]  gear
);

    localparam logic [1:0] ACQUIRE = 2'd0, BOOST = 2'd1, TRACK = 2'd2;
    localparam int ACCUMULATOR_BITS = 6 + FRACTION_BITS;
    localparam int SUM_BITS = ACCUMULATOR_BITS + 3;
    localparam logic signed [SUM_BITS-1:0] ACCUMULATOR_MAX = (64 << FRACTION_BITS) - 1;
    localparam logic [ACCUMULATOR_BITS-1:0] FINE_MID = 32 << FRACTION_BITS;

    function automatic logic [30:0] medium_thermometer(input logic [4:0] code);
        for (int i = 0; i < 31; i++) medium_thermometer[i] = (code > i);
    endfunction

    function automatic logic [62:0] fine_thermometer(input logic [5:0] code);
        for (int i = 0; i < 63; i++) fine_thermometer[i] = (code > i);
    endfunction

    // decision pair as frequency direction: +2, 0 or -2
    logic signed [2:0] pair_sum;
    always_comb begin
        case (bb_pair)
            2'b00:   pair_sum = 3'sd2;
            2'b11:   pair_sum = -3'sd2;
            default: pair_sum = 3'sd0;
        endcase
    end

    logic [ACCUMULATOR_BITS-1:0] accumulator;
    logic [2:0] window_count;
    logic signed [5:0] window_sum;
    logic [1:0] last_sign;                 // 0 none, 1 up, 2 down
    logic [2:0] boost_stage;
    logic [4:0] boost_count;

    // acquire window
    logic signed [5:0] window_total;
    logic window_end, window_up, window_down, reversal;
    always_comb begin
        window_total = window_sum + pair_sum;
        window_end = (window_count == 3'd7);
        window_up = (window_total > 0);
        window_down = (window_total < 0);
        reversal = (window_up && last_sign == 2'd2) || (window_down && last_sign == 2'd1);
    end

    // integral step, recentring and saturation
    logic [4:0] gain_shift;
    logic signed [SUM_BITS-1:0] integral, accumulator_sum, accumulator_next;
    logic [4:0] medium_track;
    always_comb begin
        gain_shift = (gear == BOOST) ? 5'(boost_stage) : 5'd0;
        integral = SUM_BITS'(pair_sum) <<< gain_shift;
        accumulator_sum = SUM_BITS'(accumulator) + integral;
        medium_track = medium_code;
        if ((accumulator_sum >>> FRACTION_BITS) < RECENTRE_LOW && medium_code != 5'd0) begin
            medium_track = medium_code - 5'd1;
            accumulator_sum = accumulator_sum + (SUM_BITS'(ratio) <<< FRACTION_BITS);
        end else if ((accumulator_sum >>> FRACTION_BITS) > RECENTRE_HIGH && medium_code != 5'd31) begin
            medium_track = medium_code + 5'd1;
            accumulator_sum = accumulator_sum - (SUM_BITS'(ratio) <<< FRACTION_BITS);
        end
        if (accumulator_sum < 0) accumulator_next = '0;
        else if (accumulator_sum > ACCUMULATOR_MAX) accumulator_next = ACCUMULATOR_MAX;
        else accumulator_next = accumulator_sum;
    end

    // next state
    logic [1:0] gear_next;
    logic [4:0] medium_next;
    logic [ACCUMULATOR_BITS-1:0] accumulator_hold;
    logic [5:0] fine_next;
    always_comb begin
        gear_next = gear;
        medium_next = medium_code;
        accumulator_hold = accumulator;
        if (loss) begin
            gear_next = ACQUIRE;
            accumulator_hold = FINE_MID;
        end else if (run) begin
            case (gear)
                ACQUIRE: begin
                    if (window_end) begin
                        if (reversal) gear_next = (BOOST_STAGES > 0) ? BOOST : TRACK;
                        else if (window_up && medium_code != 5'd31) medium_next = medium_code + 5'd1;
                        else if (window_down && medium_code != 5'd0) medium_next = medium_code - 5'd1;
                    end
                end
                default: begin
                    medium_next = medium_track;
                    accumulator_hold = accumulator_next[ACCUMULATOR_BITS-1:0];
                    if (gear == BOOST && boost_count == 5'(BOOST_CYCLES - 1) && boost_stage == 3'd1)
                        gear_next = TRACK;
                end
            endcase
        end
        fine_next = accumulator_hold[ACCUMULATOR_BITS-1:FRACTION_BITS];
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            gear <= (START_GEAR == 1) ? TRACK : (START_GEAR == 2) ? BOOST : ACQUIRE;
            accumulator <= ACCUMULATOR_BITS'(PRESET_FINE << FRACTION_BITS);
            medium_code <= 5'(PRESET_MEDIUM);
            fine_code <= 6'(PRESET_FINE);
            medium_units <= medium_thermometer(5'(PRESET_MEDIUM));
            fine_units <= fine_thermometer(6'(PRESET_FINE));
            window_count <= '0;
            window_sum <= '0;
            last_sign <= '0;
            boost_stage <= 3'(BOOST_STAGES);
            boost_count <= '0;
        end else begin
            gear <= gear_next;
            accumulator <= accumulator_hold;
            medium_code <= medium_next;
            fine_code <= fine_next;
            medium_units <= medium_thermometer(medium_next);
            fine_units <= fine_thermometer(fine_next);

            // acquire windows
            if (loss || !run || gear != ACQUIRE) begin
                window_count <= '0;
                window_sum <= '0;
                if (loss || gear != ACQUIRE) last_sign <= '0;
            end else if (window_end) begin
                window_count <= '0;
                window_sum <= '0;
                if (window_up) last_sign <= 2'd1;
                else if (window_down) last_sign <= 2'd2;
            end else begin
                window_count <= window_count + 3'd1;
                window_sum <= window_total;
            end

            // boost schedule
            if (gear != BOOST || loss) begin
                boost_stage <= 3'(BOOST_STAGES);
                boost_count <= '0;
            end else if (run) begin
                if (boost_count == 5'(BOOST_CYCLES - 1)) begin
                    boost_count <= '0;
                    boost_stage <= boost_stage - 3'd1;
                end else begin
                    boost_count <= boost_count + 5'd1;
                end
            end
        end
    end

endmodule

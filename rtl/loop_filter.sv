`timescale 1ns/1ps
// Loop filter onto the medium and fine banks: acquire, boost and track gears
//
// Acquire moves the medium code one unit a window toward the window's sign from its starting code c0 and,
// at the first reversal, sets it halfway back to c0 (after a wake or a calibration, less the ramp's first
// unit), takes that as the new c0 and hands over. Boost integrates onto the fine accumulator with a gain
// halved every stage; its proportional path is the medium code (one unit about c0) in the first stages, then
// a kick of the fine code about the integral, halved every stage, then the proportional units alone. Boost
// and track recentre the fine accumulator with a medium step of one ratio near either end, in boost by
// moving c0. Outside the gears the codes follow the load inputs or hold.
module loop_filter #(
    parameter int FRACTION_BITS = 5,
    parameter int FINE_UNITS = 95,
    parameter int FINE_MID = 47,
    parameter int ACQUIRE_WINDOW = 8,
    parameter int EDGE_WINDOWS = 4,
    parameter int ACQUIRE_LIMIT = 40,
    parameter int BOOST_STAGES = 6,
    parameter int BOOST_CYCLES = 24,
    parameter int BOOST_TOP_SHIFT = 6,
    parameter int BOOST_MEDIUM_STAGES = 1,
    parameter int BOOST_FINE_KICK = 16,
    parameter int BOOST_KICK_STAGES = 3,
    parameter int RECENTRE_LOW = 8,
    parameter int RECENTRE_HIGH = 87,
    parameter int NOMINAL_RATIO = 33,
    parameter int PRESET_MEDIUM = 16,
    parameter int PRESET_FINE = 47
) (
    input  logic                        clock,
    input  logic                        reset_n,
    input  logic [1:0]                  mode,
    input  logic                        freeze,
    input  logic signed [2:0]           pair_value,
    input  logic                        load,             // codes from the sequencer, c0 from load_medium
    input  logic [4:0]                  load_medium,
    input  logic                        load_fine,        // fine to mid-scale with the load
    input  logic                        wake,             // acquire of a wake or after a calibration
    input  logic                        force_codes,
    input  logic [4:0]                  force_medium,
    input  logic [6:0]                  force_fine,
    input  logic                        recentre_enable,
    input  logic [6:0]                  ratio,
    input  logic                        step_up,          // ratio measurement step
    input  logic                        step_down,
    output logic [4:0]                  medium_code,
    output logic [4:0]                  start_code,
    output logic [FRACTION_BITS+6:0]    accumulator,
    output logic [6:0]                  fine_code,
    output logic [30:0]                 medium_units,
    output logic [FINE_UNITS-1:0]       fine_units,
    output logic                        handover,
    output logic                        acquire_failed,
    output logic                        boost_finished
);

    localparam int ACCUMULATOR_BITS = 7 + FRACTION_BITS;
    localparam logic [1:0] ACQUIRE = 2'd1, BOOST = 2'd2, TRACK = 2'd3;      // 0 holds the codes
    localparam logic [1:0] NONE = 2'd0, UP = 2'd1, DOWN = 2'd2;
    localparam int SUM_BITS = ACCUMULATOR_BITS + 3;
    localparam logic signed [SUM_BITS-1:0] ACCUMULATOR_MAX = SUM_BITS'(((FINE_UNITS + 1) << FRACTION_BITS) - 1);
    localparam logic [ACCUMULATOR_BITS-1:0] ACCUMULATOR_MID = ACCUMULATOR_BITS'(FINE_MID << FRACTION_BITS);
    localparam int WINDOW_BITS = $clog2(ACQUIRE_WINDOW);
    localparam int LIMIT_BITS = $clog2(ACQUIRE_LIMIT + 1);
    localparam int STAGE_BITS = $clog2(BOOST_STAGES + 1);
    localparam int CYCLE_BITS = $clog2(BOOST_CYCLES + 1);

    function automatic logic [30:0] medium_thermometer(input logic [4:0] code);
        for (int i = 0; i < 31; i++) medium_thermometer[i] = (code > 5'(i));
    endfunction

    function automatic logic [FINE_UNITS-1:0] fine_thermometer(input logic [6:0] code);
        for (int i = 0; i < FINE_UNITS; i++) fine_thermometer[i] = (code > 7'(i));
    endfunction

    function automatic logic [1:0] sign_of(input logic signed [SUM_BITS-1:0] value);
        return (value > 0) ? UP : (value < 0) ? DOWN : NONE;
    endfunction

    // acquire state
    logic [WINDOW_BITS-1:0] window_count;
    logic signed [6:0] window_sum;
    logic [LIMIT_BITS-1:0] windows;
    logic [2:0] edge_count;
    logic [1:0] direction, previous_sign;

    // boost state
    logic [STAGE_BITS-1:0] stage;
    logic [CYCLE_BITS-1:0] stage_cycle;

    // acquire window and reversal
    logic [1:0] pair_sign, window_sign, opposite;
    logic signed [6:0] window_total;
    logic window_end, reversal, at_edge, last_window;
    always_comb begin
        pair_sign = sign_of(SUM_BITS'(pair_value));
        window_total = window_sum + 7'(pair_value);
        window_sign = sign_of(SUM_BITS'(window_total));
        window_end = (window_count == WINDOW_BITS'(ACQUIRE_WINDOW - 1));
        opposite = (direction == UP) ? DOWN : (direction == DOWN) ? UP : NONE;
        reversal = (direction != NONE && pair_sign == opposite && previous_sign == opposite)
                   || (window_end && window_sign == NONE);
        at_edge = (medium_code == 5'd0 && window_sign == DOWN) || (medium_code == 5'd31 && window_sign == UP);
        last_window = (windows == LIMIT_BITS'(ACQUIRE_LIMIT - 1));
    end

    // handover code halfway back from the reversal: a ramp from c0 reverses about as far past the target
    // as it started short of it. After a wake or a calibration the first unit of the ramp is taken while
    // the phase is still settling from the release, which lands within a DCO period of its aim, not by the
    // frequency error, so it is left out of the travel.
    logic signed [5:0] travel, travel_sign, half_travel;
    logic [4:0] midpoint;
    always_comb begin
        travel = $signed({1'b0, medium_code}) - $signed({1'b0, start_code});
        travel_sign = (travel > 0) ? 6'sd1 : (travel < 0) ? -6'sd1 : 6'sd0;
        half_travel = wake ? (travel - travel_sign) / 6'sd2 : travel / 6'sd2;
        midpoint = start_code + 5'(half_travel);
    end

    // boost schedule
    logic boost_last, medium_stage;
    logic [4:0] boost_shift;
    logic [6:0] kick;
    always_comb begin
        boost_last = (stage == STAGE_BITS'(BOOST_STAGES - 1)) && (stage_cycle == CYCLE_BITS'(BOOST_CYCLES - 1));
        boost_shift = 5'(BOOST_TOP_SHIFT) - 5'(stage);
        medium_stage = (32'(stage) < BOOST_MEDIUM_STAGES);
        kick = '0;
        for (int k = 0; k < BOOST_KICK_STAGES; k++)
            if (32'(stage) == BOOST_MEDIUM_STAGES + k) kick = 7'(BOOST_FINE_KICK >> k);
    end

    // accumulator step, ratio step, recentring and saturation
    logic signed [SUM_BITS-1:0] ratio_codes, nominal_codes, step, sum, fine_would, accumulator_track;
    logic [4:0] medium_track;
    always_comb begin
        ratio_codes = SUM_BITS'(ratio) <<< FRACTION_BITS;
        nominal_codes = SUM_BITS'(NOMINAL_RATIO) <<< FRACTION_BITS;
        step = (mode == BOOST) ? (SUM_BITS'(pair_value) <<< boost_shift) : SUM_BITS'(pair_value);
        sum = $signed(SUM_BITS'(accumulator)) + step;
        fine_would = sum >>> FRACTION_BITS;
        medium_track = (mode == BOOST) ? start_code : medium_code;
        if (mode == TRACK && step_up && medium_code != 5'd31) begin
            medium_track = medium_code + 5'd1;
            sum = sum - nominal_codes;
        end else if (mode == TRACK && step_down && medium_code != 5'd0) begin
            medium_track = medium_code - 5'd1;
            sum = sum + nominal_codes;
        end else if ((mode == TRACK || mode == BOOST) && recentre_enable) begin
            // in boost the step moves c0, about which the medium path swings
            if (fine_would < SUM_BITS'(RECENTRE_LOW) && medium_track != 5'd0) begin
                medium_track = medium_track - 5'd1;
                sum = sum + ratio_codes;
            end else if (fine_would > SUM_BITS'(RECENTRE_HIGH) && medium_track != 5'd31) begin
                medium_track = medium_track + 5'd1;
                sum = sum - ratio_codes;
            end
        end
        if (sum < 0) accumulator_track = '0;
        else if (sum > ACCUMULATOR_MAX) accumulator_track = ACCUMULATOR_MAX;
        else accumulator_track = sum;
    end

    // gear events, independent of the loads
    logic acquire_update, boost_update;
    always_comb begin
        acquire_update = (mode == ACQUIRE) && !freeze;
        boost_update = (mode == BOOST) && !freeze;
        handover = acquire_update && reversal;
        acquire_failed = acquire_update && !reversal && window_end
                         && ((at_edge && edge_count == 3'(EDGE_WINDOWS - 1)) || last_window);
        boost_finished = boost_update && boost_last;
    end

    // next codes
    logic [4:0] medium_next;
    logic [ACCUMULATOR_BITS-1:0] accumulator_next;
    logic [6:0] fine_next, integral_next;
    always_comb begin
        medium_next = medium_code;
        accumulator_next = accumulator;
        if (force_codes) begin
            medium_next = force_medium;
            accumulator_next = ACCUMULATOR_BITS'({force_fine > 7'(FINE_UNITS) ? 7'(FINE_UNITS) : force_fine,
                                                  FRACTION_BITS'(0)});
        end else if (load) begin
            medium_next = load_medium;
            if (load_fine) accumulator_next = ACCUMULATOR_MID;
        end else if (acquire_update) begin
            if (reversal) medium_next = midpoint;
            else if (window_end && window_sign == UP && medium_code != 5'd31) medium_next = medium_code + 5'd1;
            else if (window_end && window_sign == DOWN && medium_code != 5'd0) medium_next = medium_code - 5'd1;
        end else if (boost_update) begin
            accumulator_next = ACCUMULATOR_BITS'(accumulator_track);
            if (boost_last || !medium_stage) medium_next = medium_track;
            else if (pair_sign == UP) medium_next = (medium_track == 5'd31) ? medium_track : medium_track + 5'd1;
            else if (pair_sign == DOWN) medium_next = (medium_track == 5'd0) ? medium_track : medium_track - 5'd1;
            else medium_next = medium_track;
        end else if (mode == TRACK && !freeze) begin
            medium_next = medium_track;
            accumulator_next = ACCUMULATOR_BITS'(accumulator_track);
        end
        integral_next = 7'(accumulator_next >> FRACTION_BITS);
        fine_next = integral_next;

        // fine kick about the integral on the pair's sign, within the bank
        if (!force_codes && !load && boost_update && !boost_last) begin
            if (pair_sign == UP)
                fine_next = (8'(integral_next) + 8'(kick) > 8'(FINE_UNITS)) ? 7'(FINE_UNITS) : integral_next + kick;
            else if (pair_sign == DOWN)
                fine_next = (integral_next < kick) ? 7'd0 : integral_next - kick;
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            medium_code <= 5'(PRESET_MEDIUM);
            start_code <= 5'(PRESET_MEDIUM);
            accumulator <= ACCUMULATOR_BITS'(PRESET_FINE << FRACTION_BITS);
            fine_code <= 7'(PRESET_FINE);
            medium_units <= medium_thermometer(5'(PRESET_MEDIUM));
            fine_units <= fine_thermometer(7'(PRESET_FINE));
            window_count <= '0;
            window_sum <= '0;
            windows <= '0;
            edge_count <= '0;
            direction <= NONE;
            previous_sign <= NONE;
            stage <= '0;
            stage_cycle <= '0;
        end else begin
            medium_code <= medium_next;
            accumulator <= accumulator_next;
            fine_code <= fine_next;
            medium_units <= medium_thermometer(medium_next);
            fine_units <= fine_thermometer(fine_next);
            if (load && !force_codes) start_code <= load_medium;
            else if (handover && !force_codes) start_code <= midpoint;
            else if (boost_update && !force_codes) start_code <= medium_track;

            // acquire windows
            if (mode != ACQUIRE || load) begin
                window_count <= '0;
                window_sum <= '0;
                windows <= '0;
                edge_count <= '0;
                direction <= NONE;
                previous_sign <= NONE;
            end else if (acquire_update) begin
                previous_sign <= pair_sign;
                if (window_end) begin
                    window_count <= '0;
                    window_sum <= '0;
                    windows <= windows + 1'b1;
                    edge_count <= at_edge ? edge_count + 3'd1 : 3'd0;
                    direction <= window_sign;
                end else begin
                    window_count <= window_count + 1'b1;
                    window_sum <= window_total;
                end
            end

            // boost stages
            if (mode != BOOST) begin
                stage <= '0;
                stage_cycle <= '0;
            end else if (boost_update) begin
                if (stage_cycle == CYCLE_BITS'(BOOST_CYCLES - 1)) begin
                    stage_cycle <= '0;
                    stage <= stage + 1'b1;
                end else begin
                    stage_cycle <= stage_cycle + 1'b1;
                end
            end
        end
    end

endmodule

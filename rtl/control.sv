`timescale 1ns/1ps
// Logic top of vantank
//
// Synchronises reset and standby, registers the detector's decision pair on clock_logic before any
// arithmetic, and connects the sequencer, the calibration, the release trim, the loop filter, the ratio
// measurement, the lock detector, the tap counter and the register block. The lock pin is also forced low from the count_tap
// domain, which still runs when the reference and with it clock_logic have stopped.
module control #(
    // start and co-simulation presets
    parameter int PRESET_COARSE = 16,
    parameter int PRESET_MEDIUM = 16,
    parameter int PRESET_FINE = 47,
    parameter int PRESET_PROP_UNITS = 8,
    parameter int PRESET_RATIO = 33,
    parameter int START_GEAR = 1,              // warm start only: 0 acquire, 1 track, 2 boost
    parameter bit WARM_START = 0,              // leave reset calibrated, DCO and dividers running
    parameter bit HOLD_CODES = 0,              // gears stopped, codes kept

    // sequencer
    parameter int BIAS_CYCLES = 150,
    parameter int START_CYCLES = 300,
    parameter int RELEASE_CYCLES = 2,
    parameter int SETTLE_CYCLES = 8,
    parameter int WAKE_CYCLES = 4,

    // calibration
    parameter int BAND_WINDOW = 256,
    parameter int TRIM_WINDOW = 1536,          // 1 to 7 confirm windows
    parameter int CONFIRM_WINDOW = 512,
    parameter int SPAN_MIN = 10,
    parameter int SPAN_MAX = 40,
    parameter int TRIM_CONSTANT = 176,      // 11, 14 and 10 units at tt, slow and fast
    parameter int TRIM_FAULT_UNITS = 8,
    parameter int PROP_UNITS_MIN = 4,
    parameter int PROP_UNITS_MAX = 16,

    // release trim
    parameter int RELEASE_TESTS = 3,
    parameter int RELEASE_RUN_CYCLES = 3,

    // gears
    parameter int FRACTION_BITS = 5,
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
    parameter int PIN_WINDOWS = 4,

    // ratio
    parameter int RATIO_SETTLE = 512,
    parameter int RATIO_AVERAGE_LOG2 = 7,
    parameter int NOMINAL_RATIO = 33,
    parameter int RATIO_MIN = 20,
    parameter int RATIO_MAX = 60,

    // lock
    parameter int LOCK_WINDOW = 16,
    parameter int LOCK_COUNT = 2,
    parameter int LOCK_THRESHOLD = 16,
    parameter int LOSS_THRESHOLD = 20,
    parameter int LOSS_WINDOWS = 6,
    parameter int LOCK_COUNT_WINDOW = 96,
    parameter int LOCK_COUNT_TOLERANCE = 1,
    parameter int WATCH_WINDOW = 512,
    parameter int SILENCE_CYCLES = 8
) (
    input  logic        clock_logic,
    input  logic        reset_n,
    input  logic        standby,
    input  logic [1:0]  bb_pair,           // {bb_prev, bb}, 1 = DCO fast
    input  logic        count_tap,
    input  logic [5:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write,
    output logic [15:0] reg_read_data,
    output logic [4:0]  coarse,
    output logic [30:0] \medium ,          // escaped: medium is a Verilog keyword
    output logic [94:0] fine,
    output logic [15:0] prop_enable,
    output logic        dco_enable,
    output logic        divider_run,
    output logic        lock,
    output logic        ref_fault,
    output logic        trim_fault,
    output logic        ref_lost,
    output logic        dco_fault,
    output logic [7:0]  release_code
);

    localparam int COUNT_BITS = 13;
    localparam int FINE_UNITS = 95;
    localparam int FINE_MID = 47;

    // reset: asynchronous assert, synchronous release
    logic [1:0] reset_sync;
    logic reset_local_n;
    always_ff @(posedge clock_logic or negedge reset_n) begin
        if (!reset_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_local_n = reset_sync[1];

    // standby pin and ref_lost synchronisers, registered decision pair
    logic [1:0] standby_sync, ref_lost_sync;
    logic [1:0] pair;
    always_ff @(posedge clock_logic or negedge reset_local_n) begin
        if (!reset_local_n) begin
            standby_sync <= 2'b00;
            ref_lost_sync <= 2'b00;
            pair <= 2'b01;
        end else begin
            standby_sync <= {standby_sync[0], standby};
            ref_lost_sync <= {ref_lost_sync[0], ref_lost};
            pair <= bb_pair;
        end
    end

    // pair value: +2 up, -2 down, 0 mixed
    logic signed [2:0] pair_value;
    always_comb begin
        case (pair)
            2'b00:   pair_value = 3'sd2;
            2'b11:   pair_value = -3'sd2;
            default: pair_value = 3'sd0;
        endcase
    end

    // interconnect
    logic standby_bit, skip_ratio, force_codes, hold_filter;
    logic [4:0] force_coarse, force_medium;
    logic [6:0] force_fine;
    logic [COUNT_BITS-1:0] band_window;
    logic [2:0] trim_multiple;
    logic write_ratio, write_units;

    logic band_start, band_count_done, band_count_wanted, band_finished;
    logic [4:0] band_coarse;
    logic trim_start, trim_count_done, trim_count_wanted, trim_finished, trim_failed;
    logic trim_band_step, trim_confirming, span_fault;
    logic [COUNT_BITS-1:0] trim_count_window, low_count, high_count;
    logic [4:0] trim_coarse, trim_medium, trim_start_code, units;

    logic release_start, release_enable, release_run, release_finished;

    logic count_start, count_abort, count_busy, count_done;
    logic [COUNT_BITS-1:0] count_window, count_value;

    logic [1:0] filter_mode;
    logic filter_load, load_fine, recentre_enable, wake_acquire, handover, acquire_failed, boost_finished;
    logic [4:0] load_medium, medium_code, start_code;
    logic [6:0] fine_code;
    logic [FRACTION_BITS+6:0] accumulator;

    logic ratio_start, ratio_run, ratio_finished, step_up, step_down, ratio_fault, ratio_written;
    logic loss_hold;
    logic [6:0] ratio_value;

    logic lock_run, lock_allowed, lock_register, loss, pinned;
    logic signed [7:0] window_sum;

    logic calibrated;
    logic [3:0] state_code;
    logic [1:0] failures;
    logic [7:0] calibrations;

    logic freeze;
    assign freeze = HOLD_CODES || hold_filter;
    assign trim_fault = span_fault || ratio_fault;
    // lock_register clears two edges after the reference returns, and ref_lost may clear just after
    // that edge, so the synchronised copy keeps the pin low across the handover
    assign lock = lock_register && lock_run && !ref_lost && !ref_lost_sync[1];

    sequencer #(
        .COUNT_BITS(COUNT_BITS),
        .BIAS_CYCLES(BIAS_CYCLES),
        .START_CYCLES(START_CYCLES),
        .RELEASE_CYCLES(RELEASE_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES),
        .LOCK_COUNT_WINDOW(LOCK_COUNT_WINDOW),
        .LOCK_COUNT_TOLERANCE(LOCK_COUNT_TOLERANCE),
        .WATCH_WINDOW(WATCH_WINDOW),
        .PRESET_COARSE(PRESET_COARSE),
        .PRESET_PROP_UNITS(PRESET_PROP_UNITS),
        .START_GEAR(START_GEAR),
        .WARM_START(WARM_START)
    ) sequencer_unit (
        .clock(clock_logic),
        .reset_n(reset_local_n),
        .standby(standby_sync[1] || standby_bit),
        .reference_lost(ref_lost_sync[1]),
        .skip_ratio(skip_ratio),
        .ratio_written(ratio_written),
        .freeze(freeze),
        .force_codes(force_codes),
        .force_coarse(force_coarse),
        .band_start(band_start),
        .band_count_done(band_count_done),
        .band_count_wanted(band_count_wanted),
        .band_coarse(band_coarse),
        .band_finished(band_finished),
        .band_window(band_window),
        .trim_start(trim_start),
        .trim_count_done(trim_count_done),
        .trim_count_wanted(trim_count_wanted),
        .trim_count_window(trim_count_window),
        .trim_coarse(trim_coarse),
        .trim_medium(trim_medium),
        .trim_finished(trim_finished),
        .trim_failed(trim_failed),
        .trim_band_step(trim_band_step),
        .trim_confirming(trim_confirming),
        .trim_start_code(trim_start_code),
        .units(units),
        .release_start(release_start),
        .release_enable(release_enable),
        .release_run(release_run),
        .release_finished(release_finished),
        .count_start(count_start),
        .count_window(count_window),
        .count_abort(count_abort),
        .count_busy(count_busy),
        .count_done(count_done),
        .count_value(count_value),
        .dco_fault(dco_fault),
        .filter_mode(filter_mode),
        .filter_load(filter_load),
        .load_medium(load_medium),
        .load_fine(load_fine),
        .recentre_enable(recentre_enable),
        .wake_acquire(wake_acquire),
        .medium_code(medium_code),
        .start_code(start_code),
        .handover(handover),
        .acquire_failed(acquire_failed),
        .boost_finished(boost_finished),
        .ratio_start(ratio_start),
        .ratio_run(ratio_run),
        .ratio_finished(ratio_finished),
        .lock_run(lock_run),
        .lock_allowed(lock_allowed),
        .locked(lock_register),
        .loss(loss),
        .pinned(pinned),
        .coarse(coarse),
        .prop_enable(prop_enable),
        .dco_enable(dco_enable),
        .divider_run(divider_run),
        .calibrated(calibrated),
        .ref_fault(ref_fault),
        .state_code(state_code),
        .failures(failures),
        .calibrations(calibrations)
    );

    band_search #(
        .COUNT_BITS(COUNT_BITS)
    ) band_search_unit (
        .clock(clock_logic),
        .reset_n(reset_local_n),
        .start(band_start),
        .count_done(band_count_done),
        .count(count_value),
        .target(band_window),
        .count_wanted(band_count_wanted),
        .coarse(band_coarse),
        .finished(band_finished)
    );

    prop_trim #(
        .COUNT_BITS(COUNT_BITS),
        .CONFIRM_WINDOW(CONFIRM_WINDOW),
        .TRIM_MULTIPLE(TRIM_WINDOW / CONFIRM_WINDOW),
        .SPAN_MIN(SPAN_MIN),
        .SPAN_MAX(SPAN_MAX),
        .TRIM_CONSTANT(TRIM_CONSTANT),
        .TRIM_FAULT_UNITS(TRIM_FAULT_UNITS),
        .PROP_UNITS_MIN(PROP_UNITS_MIN),
        .PROP_UNITS_MAX(PROP_UNITS_MAX),
        .PRESET_PROP_UNITS(PRESET_PROP_UNITS),
        .PRESET_MEDIUM(PRESET_MEDIUM)
    ) prop_trim_unit (
        .clock(clock_logic),
        .reset_n(reset_local_n),
        .start(trim_start),
        .start_coarse(band_coarse),
        .count_done(trim_count_done),
        .count(count_value),
        .trim_multiple(trim_multiple),
        .write_units(write_units),
        .write_value(reg_write_data),
        .count_wanted(trim_count_wanted),
        .window(trim_count_window),
        .coarse(trim_coarse),
        .medium_trial(trim_medium),
        .finished(trim_finished),
        .failed(trim_failed),
        .band_step(trim_band_step),
        .confirming(trim_confirming),
        .span_fault(span_fault),
        .units(units),
        .start_code(trim_start_code),
        .low_count(low_count),
        .high_count(high_count)
    );

    release_trim #(
        .TESTS(RELEASE_TESTS),
        .RUN_CYCLES(RELEASE_RUN_CYCLES)
    ) release_trim_unit (
        .clock(clock_logic),
        .reset_n(reset_local_n),
        .start(release_start),
        .enable(release_enable),
        .reference_lost(ref_lost_sync[1]),
        .pair(pair),
        .run(release_run),
        .finished(release_finished),
        .release_code(release_code)
    );

    loop_filter #(
        .FRACTION_BITS(FRACTION_BITS),
        .FINE_UNITS(FINE_UNITS),
        .FINE_MID(FINE_MID),
        .ACQUIRE_WINDOW(ACQUIRE_WINDOW),
        .EDGE_WINDOWS(EDGE_WINDOWS),
        .ACQUIRE_LIMIT(ACQUIRE_LIMIT),
        .BOOST_STAGES(BOOST_STAGES),
        .BOOST_CYCLES(BOOST_CYCLES),
        .BOOST_TOP_SHIFT(BOOST_TOP_SHIFT),
        .BOOST_MEDIUM_STAGES(BOOST_MEDIUM_STAGES),
        .BOOST_FINE_KICK(BOOST_FINE_KICK),
        .BOOST_KICK_STAGES(BOOST_KICK_STAGES),
        .RECENTRE_LOW(RECENTRE_LOW),
        .RECENTRE_HIGH(RECENTRE_HIGH),
        .NOMINAL_RATIO(NOMINAL_RATIO),
        .PRESET_MEDIUM(PRESET_MEDIUM),
        .PRESET_FINE(PRESET_FINE)
    ) loop_filter_unit (
        .clock(clock_logic),
        .reset_n(reset_local_n),
        .mode(filter_mode),
        .freeze(freeze),
        .pair_value(pair_value),
        .load(filter_load),
        .load_medium(load_medium),
        .load_fine(load_fine),
        .wake(wake_acquire),
        .force_codes(force_codes),
        .force_medium(force_medium),
        .force_fine(force_fine),
        .recentre_enable(recentre_enable),
        .ratio(ratio_value),
        .step_up(step_up),
        .step_down(step_down),
        .medium_code(medium_code),
        .start_code(start_code),
        .accumulator(accumulator),
        .fine_code(fine_code),
        .medium_units(\medium ),
        .fine_units(fine),
        .handover(handover),
        .acquire_failed(acquire_failed),
        .boost_finished(boost_finished)
    );

    ratio #(
        .FRACTION_BITS(FRACTION_BITS),
        .FINE_MID(FINE_MID),
        .RATIO_SETTLE(RATIO_SETTLE),
        .RATIO_AVERAGE_LOG2(RATIO_AVERAGE_LOG2),
        .RATIO_MIN(RATIO_MIN),
        .RATIO_MAX(RATIO_MAX),
        .PRESET_RATIO(PRESET_RATIO)
    ) ratio_unit (
        .clock(clock_logic),
        .reset_n(reset_local_n),
        .start(ratio_start),
        .run(ratio_run),
        .accumulator(accumulator),
        .fine_code(fine_code),
        .medium_code(medium_code),
        .write(write_ratio),
        .write_value(reg_write_data),
        .step_up(step_up),
        .step_down(step_down),
        .loss_hold(loss_hold),
        .finished(ratio_finished),
        .ratio(ratio_value),
        .ratio_fault(ratio_fault),
        .written(ratio_written)
    );

    lock_detect #(
        .LOCK_WINDOW(LOCK_WINDOW),
        .LOCK_COUNT(LOCK_COUNT),
        .LOCK_THRESHOLD(LOCK_THRESHOLD),
        .LOSS_THRESHOLD(LOSS_THRESHOLD),
        .LOSS_WINDOWS(LOSS_WINDOWS),
        .PIN_WINDOWS(PIN_WINDOWS),
        .FINE_UNITS(FINE_UNITS)
    ) lock_detect_unit (
        .clock(clock_logic),
        .reset_n(reset_local_n),
        .run(lock_run),
        .lock_allowed(lock_allowed),
        .loss_hold(loss_hold),
        .reference_lost(ref_lost_sync[1]),
        .pair_value(pair_value),
        .medium_code(medium_code),
        .fine_code(fine_code),
        .lock(lock_register),
        .loss(loss),
        .pinned(pinned),
        .last_sum(window_sum)
    );

    clock_monitor #(
        .COUNT_BITS(COUNT_BITS),
        .SILENCE_CYCLES(SILENCE_CYCLES)
    ) clock_monitor_unit (
        .clock_logic(clock_logic),
        .reset_n(reset_local_n),
        .reset_pin_n(reset_n),
        .count_tap(count_tap),
        .start(count_start),
        .window(count_window),
        .abort(count_abort),
        .busy(count_busy),
        .done(count_done),
        .count(count_value),
        .dco_fault(dco_fault),
        .ref_lost(ref_lost)
    );

    registers #(
        .COUNT_BITS(COUNT_BITS),
        .FRACTION_BITS(FRACTION_BITS),
        .BAND_WINDOW(BAND_WINDOW),
        .TRIM_MULTIPLE(TRIM_WINDOW / CONFIRM_WINDOW),
        .PRESET_COARSE(PRESET_COARSE),
        .PRESET_MEDIUM(PRESET_MEDIUM),
        .PRESET_FINE(PRESET_FINE)
    ) registers_unit (
        .clock(clock_logic),
        .reset_n(reset_local_n),
        .address(reg_address),
        .write_data(reg_write_data),
        .write(reg_write),
        .read_data(reg_read_data),
        .standby(standby_bit),
        .skip_ratio(skip_ratio),
        .force_codes(force_codes),
        .hold_filter(hold_filter),
        .force_coarse(force_coarse),
        .force_medium(force_medium),
        .force_fine(force_fine),
        .band_window(band_window),
        .trim_multiple(trim_multiple),
        .write_ratio(write_ratio),
        .write_units(write_units),
        .lock(lock_register && lock_run && !ref_lost_sync[1]),
        .ref_fault(ref_fault),
        .trim_fault(trim_fault),
        .ref_lost(ref_lost_sync[1]),
        .dco_fault(dco_fault),
        .calibrated(calibrated),
        .dco_enable(dco_enable),
        .divider_run(divider_run),
        .state(state_code),
        .failures(failures),
        .coarse(coarse),
        .medium_code(medium_code),
        .fine_code(fine_code),
        .accumulator(accumulator),
        .ratio(ratio_value),
        .units(units),
        .start_code(start_code),
        .low_count(low_count),
        .high_count(high_count),
        .last_count(count_value),
        .window_sum(window_sum),
        .calibrations(calibrations),
        .release_code(release_code)
    );

endmodule

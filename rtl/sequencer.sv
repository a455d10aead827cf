`timescale 1ns/1ps
// Sequencer: start-up, calibration, gears, standby and faults
//
// From reset the bias settles, the DCO starts and the band search and trim run, each tap count taken in a
// step that releases the dividers, lets them settle and then counts. The release trim then sets the
// divider release delay, with the medium code at c0 and the filter held. Acquire releases the dividers
// afresh, hands over to boost at a reversal and boost to track, through the ratio measurement after a
// calibration. Failed calibrations or acquires, a loss before the first lock flag since the handover and
// a lock count off its window rerun the calibration; a second failure before the lock flag sets
// ref_fault. A loss after the lock flag, or a watch count off its window while locked, acquires again from
// the kept codes. Standby keeps every code so that a calibrated wake goes straight to acquire; in acquire
// and boost it keeps the starting code c0. A reference loss voids the tap count that runs across it and a
// calibration step counts again. After a reference loss or a watch miss in the gears, lock needs a good
// count over the watch window.
module sequencer #(
    parameter int COUNT_BITS = 13,
    parameter int BIAS_CYCLES = 150,
    parameter int START_CYCLES = 300,
    parameter int RELEASE_CYCLES = 2,
    parameter int SETTLE_CYCLES = 8,
    parameter int WAKE_CYCLES = 4,
    parameter int LOCK_COUNT_WINDOW = 96,
    parameter int LOCK_COUNT_TOLERANCE = 1,
    parameter int WATCH_WINDOW = 512,
    parameter int PRESET_COARSE = 16,
    parameter int PRESET_PROP_UNITS = 8,
    parameter int START_GEAR = 1,
    parameter bit WARM_START = 0
) (
    input  logic                  clock,
    input  logic                  reset_n,
    input  logic                  standby,
    input  logic                  reference_lost,
    input  logic                  skip_ratio,
    input  logic                  ratio_written,
    input  logic                  freeze,
    input  logic                  force_codes,
    input  logic [4:0]            force_coarse,

    // band search
    output logic                  band_start,
    output logic                  band_count_done,
    input  logic                  band_count_wanted,
    input  logic [4:0]            band_coarse,
    input  logic                  band_finished,
    input  logic [COUNT_BITS-1:0] band_window,

    // trim and band check
    output logic                  trim_start,
    output logic                  trim_count_done,
    input  logic                  trim_count_wanted,
    input  logic [COUNT_BITS-1:0] trim_count_window,
    input  logic [4:0]            trim_coarse,
    input  logic [4:0]            trim_medium,
    input  logic                  trim_finished,
    input  logic                  trim_failed,
    input  logic                  trim_band_step,
    input  logic                  trim_confirming,
    input  logic [4:0]            trim_start_code,
    input  logic [4:0]            units,

    // release trim
    output logic                  release_start,
    output logic                  release_enable,
    input  logic                  release_run,
    input  logic                  release_finished,

    // tap counter
    output logic                  count_start,
    output logic [COUNT_BITS-1:0] count_window,
    output logic                  count_abort,
    input  logic                  count_busy,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count_value,
    input  logic                  dco_fault,

    // loop filter
    output logic [1:0]            filter_mode,
    output logic                  filter_load,
    output logic [4:0]            load_medium,
    output logic                  load_fine,
    output logic                  recentre_enable,
    output logic                  wake_acquire,
    input  logic [4:0]            medium_code,
    input  logic [4:0]            start_code,
    input  logic                  handover,
    input  logic                  acquire_failed,
    input  logic                  boost_finished,

    // ratio measurement
    output logic                  ratio_start,
    output logic                  ratio_run,
    input  logic                  ratio_finished,

    // lock detection
    output logic                  lock_run,
    output logic                  lock_allowed,
    input  logic                  locked,
    input  logic                  loss,
    input  logic                  pinned,

    output logic [4:0]            coarse,
    output logic [15:0]           prop_enable,
    output logic                  dco_enable,
    output logic                  divider_run,
    output logic                  calibrated,
    output logic                  ref_fault,
    output logic [3:0]            state_code,
    output logic [1:0]            failures,
    output logic [7:0]            calibrations
);

    localparam logic [3:0] BIAS_WAIT = 4'd0, DCO_START = 4'd1, BAND_SEARCH = 4'd2, TRIM = 4'd3,
                           BAND_STEP = 4'd4, CONFIRM = 4'd5, ACQUIRE = 4'd6, BOOST = 4'd7, RATIO = 4'd8,
                           TRACK = 4'd9, STANDBY = 4'd10, WAKE = 4'd11, FAULT = 4'd12, RELEASE_TRIM = 4'd13;
    localparam logic [1:0] STEP_IDLE = 2'd0, STEP_RELEASE = 2'd1, STEP_SETTLE = 2'd2, STEP_COUNT = 2'd3;
    localparam logic [1:0] FILTER_HOLD = 2'd0, FILTER_ACQUIRE = 2'd1, FILTER_BOOST = 2'd2, FILTER_TRACK = 2'd3;
    localparam logic [3:0] WARM_STATE = (START_GEAR == 0) ? ACQUIRE : (START_GEAR == 2) ? BOOST : TRACK;

    function automatic logic [15:0] unit_thermometer(input logic [4:0] count);
        for (int i = 0; i < 16; i++) unit_thermometer[i] = (count > 5'(i));
    endfunction

    localparam int TIMER_BITS = $clog2(BIAS_CYCLES + START_CYCLES + RELEASE_CYCLES + SETTLE_CYCLES + WAKE_CYCLES + 1);

    // registers
    logic [3:0] state;
    logic [TIMER_BITS-1:0] timer;
    logic [1:0] step_phase;
    logic released, count_needed, long_count, lock_counting, watching, lock_seen, recount;

    // next values
    logic [3:0] state_next;
    logic [TIMER_BITS-1:0] timer_next;
    logic [1:0] step_next, failures_next;
    logic released_next, count_needed_next, lock_counting_next, watching_next, lock_seen_next, recount_next;
    logic wake_acquire_next, long_count_next;
    logic dco_enable_next, divider_run_next, calibrated_next, ref_fault_next;
    logic [4:0] coarse_next;
    logic [15:0] prop_enable_next;
    logic [7:0] calibrations_next;

    // counts and events
    logic in_gears, calibrating, counting_step, lock_count_done, lock_count_good, watch_done, watch_good;
    logic loop_running, failure, watch_missed;
    logic [COUNT_BITS-1:0] lock_count_window;
    always_comb begin
        in_gears = (state == ACQUIRE) || (state == BOOST) || (state == RATIO) || (state == TRACK);
        calibrating = (state == BAND_SEARCH) || (state == TRIM);
        counting_step = calibrating && step_phase == STEP_COUNT;
        band_count_done = count_done && counting_step && state == BAND_SEARCH && !reference_lost;
        trim_count_done = count_done && counting_step && state == TRIM && !reference_lost;
        lock_count_done = count_done && lock_counting && in_gears && !reference_lost;
        lock_count_window = long_count ? COUNT_BITS'(WATCH_WINDOW) : COUNT_BITS'(LOCK_COUNT_WINDOW);
        lock_count_good = (count_value >= lock_count_window - COUNT_BITS'(LOCK_COUNT_TOLERANCE))
                          && (count_value <= lock_count_window + COUNT_BITS'(LOCK_COUNT_TOLERANCE));
        watch_done = count_done && watching && in_gears && !reference_lost;
        watch_good = (count_value >= COUNT_BITS'(WATCH_WINDOW - 1)) && (count_value <= COUNT_BITS'(WATCH_WINDOW + 1));
        loop_running = (state == BOOST) || (state == RATIO) || (state == TRACK);
        watch_missed = watch_done && !watch_good;
        failure = ((state == ACQUIRE) && acquire_failed)
                  || ((state == TRIM) && trim_finished && trim_failed && step_phase == STEP_IDLE)
                  || (loop_running && pinned)
                  || (loop_running && loss && !lock_seen)
                  || (lock_count_done && !lock_count_good);
        count_window = (state == BAND_SEARCH) ? band_window
                       : (state == TRIM) ? trim_count_window
                       : watching ? COUNT_BITS'(WATCH_WINDOW) : lock_count_window;
    end

    // gear of the loop filter
    always_comb begin
        case (state)
            ACQUIRE: filter_mode = released ? FILTER_ACQUIRE : FILTER_HOLD;
            BOOST: filter_mode = FILTER_BOOST;
            RATIO, TRACK: filter_mode = FILTER_TRACK;
            default: filter_mode = FILTER_HOLD;
        endcase
        recentre_enable = (state == BOOST) || (state == TRACK);
        release_enable = (state == RELEASE_TRIM);
        ratio_run = (state == RATIO) && !freeze;
        lock_run = (state == BOOST) || (state == RATIO) || (state == TRACK);
        lock_allowed = (state != RATIO) && calibrated && !count_needed;
    end

    // next state
    always_comb begin
        state_next = state;
        timer_next = timer;
        step_next = step_phase;
        released_next = released;
        count_needed_next = count_needed;
        long_count_next = long_count;
        lock_counting_next = lock_counting;
        watching_next = watching;
        recount_next = recount;
        wake_acquire_next = wake_acquire;
        lock_seen_next = lock_seen || locked;
        failures_next = locked ? 2'd0 : failures;
        dco_enable_next = dco_enable;
        divider_run_next = divider_run;
        calibrated_next = calibrated;
        ref_fault_next = ref_fault;
        coarse_next = coarse;
        prop_enable_next = prop_enable;
        calibrations_next = calibrations;
        band_start = 1'b0;
        trim_start = 1'b0;
        release_start = 1'b0;
        ratio_start = 1'b0;
        count_start = 1'b0;
        count_abort = 1'b0;
        filter_load = 1'b0;
        load_medium = medium_code;
        load_fine = 1'b0;

        if (in_gears || state == WAKE) prop_enable_next = unit_thermometer(units);
        if (lock_count_done) begin
            lock_counting_next = 1'b0;
            if (lock_count_good) count_needed_next = 1'b0;
        end

        // while locked the tap is counted again and again; beyond about 12 MHz of error bb is a square
        // wave whose window sums keep the lock flag, so only a count can see it
        if (watch_done) watching_next = 1'b0;
        if (loop_running && locked && !watching && !count_busy && !lock_counting && !reference_lost) begin
            count_start = 1'b1;
            watching_next = 1'b1;
        end

        // The tap kept counting while clock_logic stood still, so a count across a reference loss is
        // void. The reference may return at another frequency, which the window sums can take for lock,
        // so lock needs a count again, over the watch window: at W = 96 one count is 50 MHz, and a
        // reference back 2 MHz off (64 MHz at the DCO) still reads within one count. An acquire not yet
        // released starts it at its release.
        if (reference_lost && in_gears) begin
            count_start = 1'b0;
            count_abort = 1'b1;
            count_needed_next = 1'b1;
            long_count_next = 1'b1;
            recount_next = recount || lock_counting || !(state == ACQUIRE && !released);
            lock_counting_next = 1'b0;
            watching_next = 1'b0;
        end else if (recount && in_gears && !count_busy) begin
            count_start = 1'b1;
            lock_counting_next = 1'b1;
            recount_next = 1'b0;
        end

        if (dco_fault && state != FAULT) begin
            state_next = FAULT;
            divider_run_next = 1'b0;
            lock_counting_next = 1'b0;
            watching_next = 1'b0;
            recount_next = 1'b0;
        end else if (standby && state != STANDBY && state != FAULT) begin
            state_next = STANDBY;
            dco_enable_next = 1'b0;
            divider_run_next = 1'b0;
            lock_counting_next = 1'b0;
            watching_next = 1'b0;
            recount_next = 1'b0;
            step_next = STEP_IDLE;
            count_start = 1'b0;
            count_abort = 1'b1;

            // the ramped medium code is no start for the next wake, so c0 is kept
            if (state == ACQUIRE || state == BOOST) begin
                filter_load = 1'b1;
                load_medium = start_code;
            end
        end else if (failure) begin
            count_start = 1'b0;
            count_abort = 1'b1;
            lock_counting_next = 1'b0;
            watching_next = 1'b0;
            recount_next = 1'b0;
            divider_run_next = 1'b0;
            step_next = STEP_IDLE;
            if (failures_next != 2'd0) begin
                state_next = FAULT;
                ref_fault_next = 1'b1;
            end else begin
                failures_next = 2'd1;
                state_next = BAND_SEARCH;
                band_start = 1'b1;
                calibrated_next = 1'b0;
                count_needed_next = 1'b0;
                prop_enable_next = '0;
                calibrations_next = (calibrations == 8'hff) ? calibrations : calibrations + 8'd1;
            end
        end else begin
            case (state)
                BIAS_WAIT: begin
                    timer_next = timer + 1'b1;
                    if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
                        state_next = DCO_START;
                        timer_next = '0;
                        dco_enable_next = 1'b1;
                    end
                end

                DCO_START: begin
                    timer_next = timer + 1'b1;
                    if (timer == TIMER_BITS'(START_CYCLES - 1)) begin
                        state_next = BAND_SEARCH;
                        band_start = 1'b1;
                        calibrated_next = 1'b0;
                        count_needed_next = 1'b0;
                        step_next = STEP_IDLE;
                        calibrations_next = (calibrations == 8'hff) ? calibrations : calibrations + 8'd1;
                    end
                end

                // one count step: dividers held, released to settle, then counted
                BAND_SEARCH, TRIM: begin
                    filter_load = 1'b1;
                    load_medium = (state == TRIM) ? trim_medium : 5'd16;
                    load_fine = 1'b1;
                    coarse_next = (state == TRIM) ? trim_coarse : band_coarse;
                    prop_enable_next = '0;
                    case (step_phase)
                        STEP_IDLE: begin
                            timer_next = '0;
                            if ((state == BAND_SEARCH) ? band_count_wanted : trim_count_wanted)
                                step_next = STEP_RELEASE;
                        end
                        STEP_RELEASE: begin
                            timer_next = timer + 1'b1;
                            if (timer == TIMER_BITS'(RELEASE_CYCLES - 1)) begin
                                step_next = STEP_SETTLE;
                                timer_next = '0;
                                divider_run_next = 1'b1;
                            end
                        end
                        STEP_SETTLE: begin
                            timer_next = timer + 1'b1;
                            if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                                step_next = STEP_COUNT;
                                count_start = 1'b1;
                            end
                        end
                        STEP_COUNT: if (count_done) begin
                            step_next = STEP_IDLE;
                            divider_run_next = 1'b0;
                        end
                    endcase

                    // the step's count starts again after a reference loss
                    if (counting_step && reference_lost) begin
                        step_next = STEP_IDLE;
                        divider_run_next = 1'b0;
                        count_abort = 1'b1;
                    end

                    if (state == BAND_SEARCH && band_finished && step_phase == STEP_IDLE) begin
                        state_next = TRIM;
                        trim_start = 1'b1;
                    end else if (state == TRIM && trim_finished && step_phase == STEP_IDLE) begin
                        state_next = RELEASE_TRIM;
                        release_start = 1'b1;
                        divider_run_next = 1'b0;
                        load_medium = trim_start_code;
                    end
                end

                // test releases at c0 with the units off, then the trim's codes into acquire
                RELEASE_TRIM: begin
                    divider_run_next = release_run;
                    if (release_finished) begin
                        state_next = ACQUIRE;
                        timer_next = '0;
                        released_next = 1'b0;
                        wake_acquire_next = 1'b1;
                        divider_run_next = 1'b0;
                        filter_load = 1'b1;
                        load_medium = trim_start_code;
                        load_fine = 1'b1;
                        coarse_next = trim_coarse;
                        count_needed_next = 1'b1;
                        long_count_next = 1'b0;
                        prop_enable_next = unit_thermometer(units);
                    end
                end

                // dividers released afresh, then the acquire gear
                ACQUIRE: begin
                    if (!released) begin
                        timer_next = timer + 1'b1;
                        if (timer == TIMER_BITS'(RELEASE_CYCLES - 1)) begin
                            released_next = 1'b1;
                            divider_run_next = 1'b1;
                            if (count_needed) begin
                                count_start = 1'b1;
                                lock_counting_next = 1'b1;
                            end
                        end
                    end else if (handover) begin
                        state_next = BOOST;
                        lock_seen_next = 1'b0;
                    end
                end

                // A loss after the lock flag returns to acquire from the current medium code. So does a
                // watch count off its window, as a reference dropout shorter than the silence monitor
                // makes it, but the frequency is then in doubt and lock needs a good count first.
                BOOST, RATIO, TRACK: if (loss || watch_missed) begin
                    state_next = ACQUIRE;
                    timer_next = '0;
                    released_next = 1'b0;
                    wake_acquire_next = 1'b0;
                    divider_run_next = 1'b0;
                    filter_load = 1'b1;
                    count_start = 1'b0;
                    count_abort = 1'b1;
                    count_needed_next = count_needed || watch_missed;
                    long_count_next = long_count || watch_missed;
                    lock_counting_next = 1'b0;
                    watching_next = 1'b0;
                    recount_next = 1'b0;
                end else if (state == BOOST) begin
                    if (boost_finished) begin
                        if (calibrated) begin
                            state_next = TRACK;
                        end else if (skip_ratio && ratio_written) begin
                            state_next = TRACK;
                            calibrated_next = 1'b1;
                        end else begin
                            state_next = RATIO;
                            ratio_start = 1'b1;
                        end
                    end
                end else if (state == RATIO && ratio_finished) begin
                    state_next = TRACK;
                    calibrated_next = 1'b1;
                end

                STANDBY: if (!standby) begin
                    dco_enable_next = 1'b1;
                    timer_next = '0;
                    state_next = calibrated ? WAKE : DCO_START;
                end

                WAKE: begin
                    timer_next = timer + 1'b1;
                    if (timer == TIMER_BITS'(WAKE_CYCLES - 1)) begin
                        state_next = ACQUIRE;
                        timer_next = '0;
                        released_next = 1'b0;
                        wake_acquire_next = 1'b1;
                        filter_load = 1'b1;
                        count_needed_next = 1'b0;
                    end
                end

                FAULT: dco_enable_next = !standby;

                default: state_next = FAULT;
            endcase
        end

        if (force_codes) coarse_next = force_coarse;
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= WARM_START ? WARM_STATE : BIAS_WAIT;
            timer <= '0;
            step_phase <= STEP_IDLE;
            released <= 1'b1;
            count_needed <= 1'b0;
            long_count <= 1'b0;
            lock_counting <= 1'b0;
            watching <= 1'b0;
            recount <= 1'b0;
            wake_acquire <= 1'b0;
            lock_seen <= 1'b0;
            failures <= 2'd0;
            dco_enable <= WARM_START;
            divider_run <= WARM_START;
            calibrated <= WARM_START;
            ref_fault <= 1'b0;
            coarse <= 5'(PRESET_COARSE);
            prop_enable <= WARM_START ? unit_thermometer(5'(PRESET_PROP_UNITS)) : 16'd0;
            calibrations <= 8'd0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            step_phase <= step_next;
            released <= released_next;
            count_needed <= count_needed_next;
            long_count <= long_count_next;
            lock_counting <= lock_counting_next;
            watching <= watching_next;
            recount <= recount_next;
            wake_acquire <= wake_acquire_next;
            lock_seen <= lock_seen_next;
            failures <= failures_next;
            dco_enable <= dco_enable_next;
            divider_run <= divider_run_next;
            calibrated <= calibrated_next;
            ref_fault <= ref_fault_next;
            coarse <= coarse_next;
            prop_enable <= prop_enable_next;
            calibrations <= calibrations_next;
        end
    end

    // reported state, with the trim's band step and confirm count
    always_comb begin
        state_code = state;
        if (state == TRIM) state_code = trim_band_step ? BAND_STEP : trim_confirming ? CONFIRM : TRIM;
    end

endmodule

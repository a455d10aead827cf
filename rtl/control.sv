`timescale 1ns/1ps
// Logic top: runs the loop from preset codes
module control #(
    parameter int PRESET_COARSE = 16,
    parameter int PRESET_MEDIUM = 16,
    parameter int PRESET_FINE = 32,
    parameter int PRESET_PROP_UNITS = 8,
    parameter int START_GEAR = 0,          // 0 acquire, 1 track, 2 boost into track
    parameter int RUN_DELAY = 2,           // logic cycles from DCO start to divider release
    parameter bit WARM_START = 0,          // DCO and dividers run through reset (preset loop runs)
    parameter bit HOLD_CODES = 0,          // filter stopped, codes stay at the presets
    parameter int RATIO = 33,              // medium-to-fine ratio at reset
    parameter int LOCK_THRESHOLD = 12,
    parameter int LOSS_THRESHOLD = 20,
    parameter int LOSS_WINDOWS = 4
) (
    input  logic        clock_logic,
    input  logic        reset_n,
    input  logic        standby,
    input  logic [1:0]  bb_pair,
    input  logic        count_tap,
    input  logic [5:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write,
    output logic [15:0] reg_read_data,
    output logic [4:0]  coarse,
    output logic [30:0] \medium ,     // escaped: medium is a Verilog keyword
    output logic [62:0] fine,
    output logic [15:0] prop_enable,
    output logic        dco_enable,
    output logic        divider_run,
    output logic        lock,
    output logic        ref_fault,
    output logic        trim_fault,
    output logic        ref_lost,
    output logic        dco_fault
);

    localparam logic [5:0] STATUS = 6'd0, CODES = 6'd1, RATIO_REGISTER = 6'd2;

    // reset: asynchronous assert, synchronous release
    logic [1:0] reset_sync;
    logic reset_local_n;
    always_ff @(posedge clock_logic or negedge reset_n) begin
        if (!reset_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_local_n = reset_sync[1];

    // standby synchroniser
    logic [1:0] standby_sync;
    always_ff @(posedge clock_logic or negedge reset_local_n) begin
        if (!reset_local_n) standby_sync <= 2'b00;
        else standby_sync <= {standby_sync[0], standby};
    end

    // DCO start, divider release RUN_DELAY cycles later, filter one cycle after that
    logic [7:0] start_count;
    logic filter_run;
    always_ff @(posedge clock_logic or negedge reset_local_n) begin
        if (!reset_local_n) begin
            dco_enable <= WARM_START;
            divider_run <= WARM_START;
            filter_run <= WARM_START && !HOLD_CODES;
            start_count <= '0;
        end else if (standby_sync[1]) begin
            dco_enable <= 1'b0;
            divider_run <= 1'b0;
            filter_run <= 1'b0;
            start_count <= '0;
        end else begin
            dco_enable <= 1'b1;
            if (dco_enable) begin
                if (start_count == 8'(RUN_DELAY - 1)) divider_run <= 1'b1;
                else start_count <= start_count + 8'd1;
            end
            filter_run <= divider_run && !HOLD_CODES;
        end
    end

    // fixed codes until band search and trim are built
    assign coarse = 5'(PRESET_COARSE);
    assign prop_enable = 16'((32'd1 << PRESET_PROP_UNITS) - 32'd1);

    // register bus
    logic [6:0] ratio;
    logic [4:0] medium_code;
    logic [5:0] fine_code;
    logic [1:0] gear;
    always_ff @(posedge clock_logic or negedge reset_local_n) begin
        if (!reset_local_n) begin
            ratio <= 7'(RATIO);
            reg_read_data <= '0;
        end else begin
            if (reg_write && reg_address == RATIO_REGISTER) ratio <= reg_write_data[6:0];
            case (reg_address)
                STATUS: reg_read_data <= {7'd0, divider_run, dco_enable, dco_fault, ref_lost,
                                          trim_fault, ref_fault, gear, lock};
                CODES: reg_read_data <= {coarse, medium_code, fine_code};
                RATIO_REGISTER: reg_read_data <= {9'd0, ratio};
                default: reg_read_data <= '0;
            endcase
        end
    end

    // loop filter and lock detector
    logic loss;
    loop_filter #(
        .PRESET_MEDIUM(PRESET_MEDIUM),
        .PRESET_FINE(PRESET_FINE),
        .START_GEAR(START_GEAR)
    ) filter (
        .clock(clock_logic),
        .reset_n(reset_local_n),
        .run(filter_run),
        .bb_pair(bb_pair),
        .loss(loss),
        .ratio(ratio),
        .medium_code(medium_code),
        .fine_code(fine_code),
        .medium_units(\medium ),
        .fine_units(fine),
        .gear(gear)
    );

    lock_detect #(
        .LOCK_THRESHOLD(LOCK_THRESHOLD),
        .LOSS_THRESHOLD(LOSS_THRESHOLD),
        .LOSS_WINDOWS(LOSS_WINDOWS)
    ) detector (
        .clock(clock_logic),
        .reset_n(reset_local_n),
        .enable(filter_run && gear == 2'd2),
        .bb_pair(bb_pair),
        .fine_code(fine_code),
        .lock(lock),
        .loss(loss)
    );

    // not built: band search and trim (ref_fault, trim_fault), clock monitor (ref_lost),
    // count handshake (dco_fault); count_tap is unused until the counter is built
    assign ref_fault = 1'b0;
    assign trim_fault = 1'b0;
    assign ref_lost = 1'b0;
    assign dco_fault = 1'b0;

endmodule

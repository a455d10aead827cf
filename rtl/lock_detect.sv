`timescale 1ns/1ps
// Lock flag from window sums of the registered decision pairs
//
// Windows of 16 logic cycles (32 decisions) run from the handover to boost on. Lock is set at the end of a
// window that makes LOCK_COUNT quiet windows in a row, once the lock count has passed and not during the
// ratio measurement. Loss needs several loud windows in a row, locked or not, so that the sequencer can
// tell a loss before the first lock flag; windows in the settling after the ratio step do not count.
// Codes pinned at both banks' ends for several windows ask for a recalibration. A reference loss clears
// the lock flag and the quiet windows and restarts the window, so lock returns only after LOCK_COUNT
// whole quiet windows.
module lock_detect #(
    parameter int LOCK_WINDOW = 16,
    parameter int LOCK_COUNT = 2,
    parameter int LOCK_THRESHOLD = 16,
    parameter int LOSS_THRESHOLD = 20,
    parameter int LOSS_WINDOWS = 6,
    parameter int PIN_WINDOWS = 4,
    parameter int FINE_UNITS = 95
) (
    input  logic              clock,
    input  logic              reset_n,
    input  logic              run,
    input  logic              lock_allowed,
    input  logic              loss_hold,
    input  logic              reference_lost,
    input  logic signed [2:0] pair_value,
    input  logic [4:0]        medium_code,
    input  logic [6:0]        fine_code,
    output logic              lock,
    output logic              loss,
    output logic              pinned,
    output logic signed [7:0] last_sum
);

    localparam int WINDOW_BITS = $clog2(LOCK_WINDOW);
    localparam int SUM_BITS = $clog2(2 * LOCK_WINDOW + 1) + 2;

    logic [WINDOW_BITS-1:0] window_count;
    logic signed [SUM_BITS-1:0] window_sum;
    logic [3:0] quiet_windows, loud_windows, pinned_windows;

    // window verdicts
    logic signed [SUM_BITS-1:0] window_total;
    logic [SUM_BITS-1:0] magnitude;
    logic window_end, quiet, loud, at_ends;
    always_comb begin
        window_total = window_sum + SUM_BITS'(pair_value);
        magnitude = (window_total < 0) ? SUM_BITS'(-window_total) : SUM_BITS'(window_total);
        window_end = (window_count == WINDOW_BITS'(LOCK_WINDOW - 1));
        quiet = (magnitude <= SUM_BITS'(LOCK_THRESHOLD));
        loud = (magnitude > SUM_BITS'(LOSS_THRESHOLD)) && !loss_hold;
        at_ends = (fine_code == 7'd0 && medium_code == 5'd0)
                  || (fine_code == 7'(FINE_UNITS) && medium_code == 5'd31);
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            window_count <= '0;
            window_sum <= '0;
            quiet_windows <= '0;
            loud_windows <= '0;
            pinned_windows <= '0;
            lock <= 1'b0;
            loss <= 1'b0;
            pinned <= 1'b0;
            last_sum <= '0;
        end else if (!run) begin
            window_count <= '0;
            window_sum <= '0;
            quiet_windows <= '0;
            loud_windows <= '0;
            pinned_windows <= '0;
            lock <= 1'b0;
            loss <= 1'b0;
            pinned <= 1'b0;
        end else if (reference_lost) begin
            window_count <= '0;
            window_sum <= '0;
            quiet_windows <= '0;
            lock <= 1'b0;
            loss <= 1'b0;
            pinned <= 1'b0;
        end else begin
            loss <= 1'b0;
            pinned <= 1'b0;
            if (!window_end) begin
                window_count <= window_count + 1'b1;
                window_sum <= window_total;
            end else begin
                window_count <= '0;
                window_sum <= '0;
                last_sum <= 8'(window_total);
                quiet_windows <= quiet ? ((quiet_windows == 4'(LOCK_COUNT)) ? quiet_windows : quiet_windows + 4'd1)
                                       : 4'd0;
                loud_windows <= loud ? ((loud_windows == 4'd15) ? loud_windows : loud_windows + 4'd1) : 4'd0;
                pinned_windows <= at_ends ? pinned_windows + 4'd1 : 4'd0;

                if (at_ends && pinned_windows == 4'(PIN_WINDOWS - 1)) begin
                    lock <= 1'b0;
                    pinned <= 1'b1;
                    pinned_windows <= '0;
                end else if (loud && loud_windows == 4'(LOSS_WINDOWS - 1)) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                    loud_windows <= '0;
                end else if (!lock && lock_allowed && quiet && quiet_windows >= 4'(LOCK_COUNT - 1)) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule

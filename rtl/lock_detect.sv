`timescale 1ns/1ps
// Lock flag from window sums of the detector decisions
module lock_detect #(
    parameter int LOCK_THRESHOLD = 12,     // |sum| of 32 decisions
    parameter int LOSS_THRESHOLD = 20,
    parameter int LOSS_WINDOWS = 4
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       enable,             // filter in track
    input  logic [1:0] bb_pair,
    input  logic [5:0] fine_code,
    output logic       lock,
    output logic       loss                // one cycle, back to acquire
);

    logic [3:0] window_count;              // 16 logic cycles, 32 decisions
    logic signed [6:0] window_sum;
    logic [1:0] quiet_windows;
    logic [3:0] loud_windows;

    // window sum and verdicts
    logic signed [2:0] pair_sum;
    logic signed [6:0] window_total;
    logic [6:0] magnitude;
    logic window_end, quiet, loud, pinned;
    always_comb begin
        case (bb_pair)
            2'b00:   pair_sum = 3'sd2;
            2'b11:   pair_sum = -3'sd2;
            default: pair_sum = 3'sd0;
        endcase
        window_total = window_sum + pair_sum;
        magnitude = (window_total < 0) ? 7'(-window_total) : 7'(window_total);
        window_end = (window_count == 4'd15);
        quiet = (magnitude <= LOCK_THRESHOLD);
        loud = (magnitude > LOSS_THRESHOLD);
        pinned = (fine_code == 6'd0) || (fine_code == 6'd63);
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            window_count <= '0;
            window_sum <= '0;
            quiet_windows <= '0;
            loud_windows <= '0;
            lock <= 1'b0;
            loss <= 1'b0;
        end else if (!enable) begin
            window_count <= '0;
            window_sum <= '0;
            quiet_windows <= '0;
            loud_windows <= '0;
            lock <= 1'b0;
            loss <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!window_end) begin
                window_count <= window_count + 4'd1;
                window_sum <= window_total;
            end else begin
                window_count <= '0;
                window_sum <= '0;
                quiet_windows <= quiet ? ((quiet_windows == 2'd2) ? 2'd2 : quiet_windows + 2'd1) : 2'd0;
                loud_windows <= loud ? ((loud_windows == 4'(LOSS_WINDOWS)) ? loud_windows : loud_windows + 4'd1) : 4'd0;

                // loss only from lock; before lock the track gear keeps pulling in
                if (lock && (pinned || (loud && loud_windows == 4'(LOSS_WINDOWS - 1)))) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                    quiet_windows <= '0;
                    loud_windows <= '0;
                end else if (!lock && quiet && quiet_windows == 2'd1) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule

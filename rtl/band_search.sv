`timescale 1ns/1ps
// Coarse band search
//
// A binary search from the top bit keeps each trial bit whose count reads at or below the target, so it
// ends on the highest band that is not above the target. The band above is then counted as well and
// the one that reads nearer the target is taken. With no bit kept the code 0 is taken as reading the
// target itself, so that band 1 must read exactly the target to win.
module band_search #(
    parameter int COUNT_BITS = 13
) (
    input  logic                  clock,
    input  logic                  reset_n,
    input  logic                  start,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count,
    input  logic [COUNT_BITS-1:0] target,
    output logic                  count_wanted,
    output logic [4:0]            coarse,
    output logic                  finished
);

    localparam logic [1:0] BITS = 2'd0, NEXT_BAND = 2'd1, DONE = 2'd2;

    logic [1:0] phase;
    logic [2:0] bit_index;
    logic [4:0] code, trial;
    logic [COUNT_BITS-1:0] code_count;

    // distance of a reading from the target
    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value,
                                                        input logic [COUNT_BITS-1:0] aim);
        return (value > aim) ? value - aim : aim - value;
    endfunction

    assign trial = (phase == BITS) ? (code | (5'd1 << bit_index)) : code + 5'd1;
    assign coarse = (phase == DONE) ? code : trial;
    assign count_wanted = (phase != DONE);
    assign finished = (phase == DONE);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= DONE;
            bit_index <= 3'd4;
            code <= 5'd0;
            code_count <= '0;
        end else if (start) begin
            phase <= BITS;
            bit_index <= 3'd4;
            code <= 5'd0;
            code_count <= target;
        end else if (count_done) begin
            case (phase)
                BITS: begin
                    if (count <= target) begin
                        code <= trial;
                        code_count <= count;
                    end
                    if (bit_index != 3'd0) bit_index <= bit_index - 3'd1;
                    else if (count <= target && trial == 5'd31) phase <= DONE;
                    else phase <= NEXT_BAND;
                end
                NEXT_BAND: begin
                    if (distance(count, target) < distance(code_count, target)) code <= trial;
                    phase <= DONE;
                end
                default: ;
            endcase
        end
    end

endmodule

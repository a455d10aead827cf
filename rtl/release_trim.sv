`timescale 1ns/1ps
// Release trim: the delay from the retimed divider_run to the dividers' release
//
// A successive approximation from the top bit sets the code of the release delay, so that the first
// feedback edge after a release meets its reference edge. Each trial releases the dividers TESTS times,
// each release after a cycle held, and counts the early decisions of the feedback edges; the trial bit,
// which delays the release, is kept when at least half of them were early. A reference loss starts the
// search again from the top bit, after a held cycle. The code holds from one search to the next.
module release_trim #(
    parameter int TESTS = 3,
    parameter int RUN_CYCLES = 3
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       enable,
    input  logic       reference_lost,
    input  logic [1:0] pair,               // registered {bb_prev, bb}, 1 = feedback edge early
    output logic       run,                // dividers run in the next cycle
    output logic       finished,           // the last decision is taken on this edge
    output logic [7:0] release_code
);

    localparam int CYCLE_BITS = $clog2(RUN_CYCLES + 1);
    localparam int TEST_BITS = $clog2(TESTS + 1);
    localparam int EARLY_BITS = $clog2(2 * TESTS + 1);

    logic searching;
    logic [2:0] bit_index;
    logic [7:0] code, trial, shown;
    logic [CYCLE_BITS-1:0] cycle;           // 0 held, 1 to RUN_CYCLES running
    logic [TEST_BITS-1:0] test;
    logic [EARLY_BITS-1:0] early, early_total;
    logic waiting;                          // the first decision after a reference loss is dropped
    logic restart, active, sampling, counted, last_test, keep;

    // The pair is counted on the edge that ends the last running cycle, and was taken on the edge before
    // it: at RUN_CYCLES = 3 the decisions at the second and third reference edges after the one on which
    // divider_run rose. The first feedback edge meets the first reference edge after it, so these are
    // the second and third feedback edges, which keep the first one's error; the pair taken an edge
    // earlier would hold a decision from before the release. Should the release come a reference edge
    // later, the pair still holds feedback edges only, the first and second.
    assign early_total = early + EARLY_BITS'(pair[1]) + EARLY_BITS'(pair[0]);

    // A switched capacitor that changes under a released delay line kicks its node and can glitch run,
    // and the retiming flop holds the dividers only a reference edge after divider_run falls. So a new
    // trial reaches the delay on the edge that raises divider_run, while the dividers are still held.
    // The dividers run while reference_lost is high, because only the tap's edges clear ref_lost; held,
    // they would keep it high for ever. The search waits at its start and goes on after a held cycle.
    always_comb begin
        trial = code | (8'd1 << bit_index);
        restart = searching && enable && reference_lost;
        active = searching && enable && !reference_lost;
        sampling = active && cycle == CYCLE_BITS'(RUN_CYCLES);
        counted = sampling && !waiting;
        last_test = test == TEST_BITS'(TESTS - 1);
        keep = early_total >= EARLY_BITS'(TESTS);
        finished = counted && last_test && bit_index == 3'd0;
        run = restart || (active && cycle != CYCLE_BITS'(RUN_CYCLES));
        release_code = searching ? shown : code;
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            searching <= 1'b0;
            bit_index <= 3'd7;
            code <= 8'd128;
            shown <= 8'd128;
            cycle <= '0;
            test <= '0;
            early <= '0;
            waiting <= 1'b0;
        end else if (start || restart) begin
            searching <= 1'b1;
            bit_index <= 3'd7;
            code <= 8'd0;
            shown <= 8'd128;
            cycle <= start ? '0 : CYCLE_BITS'(RUN_CYCLES);
            test <= '0;
            early <= '0;
            waiting <= !start;
        end else if (active) begin
            cycle <= sampling ? '0 : cycle + 1'b1;
            if (cycle == '0) shown <= trial;
            if (sampling) waiting <= 1'b0;
            if (counted && !last_test) begin
                test <= test + 1'b1;
                early <= early_total;
            end else if (counted) begin
                test <= '0;
                early <= '0;
                if (keep) code <= trial;
                if (bit_index == 3'd0) searching <= 1'b0;
                else bit_index <= bit_index - 3'd1;
            end
        end
    end

endmodule

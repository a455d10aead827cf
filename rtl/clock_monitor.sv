`timescale 1ns/1ps
// Tap counter with its handshake, and the reference-loss monitor
//
// The logic raises a gate for a window of logic cycles; the count_tap domain clears its counter when the
// synchronised gate rises, counts tap edges while it is high and raises an acknowledge when it falls. The
// frozen count is taken only after the acknowledge has been seen low during the gate and high after it,
// and a missing acknowledge sets dco_fault. A toggle of clock_logic is watched from the count_tap domain,
// which sets ref_lost when the toggle stops, because every logic-domain flop stops with the reference.
// The toggle changes every second logic cycle, so each level lasts two tap periods.
module clock_monitor #(
    parameter int COUNT_BITS = 13,
    parameter int SILENCE_CYCLES = 8
) (
    input  logic                  clock_logic,
    input  logic                  reset_n,          // logic domain, released synchronously
    input  logic                  reset_pin_n,      // raw pin, for the tap domain's own synchroniser
    input  logic                  count_tap,
    input  logic                  start,
    input  logic [COUNT_BITS-1:0] window,
    input  logic                  abort,
    output logic                  busy,
    output logic                  done,
    output logic [COUNT_BITS-1:0] count,
    output logic                  dco_fault,
    output logic                  ref_lost
);

    localparam logic [1:0] IDLE = 2'd0, ARM = 2'd1, GATE = 2'd2, WAIT = 2'd3;

    // logic domain
    logic [1:0] phase;
    logic [COUNT_BITS:0] timer;
    logic gate, acknowledge_cleared, reference_toggle, toggle_enable;
    logic [1:0] acknowledge_sync;

    // count_tap domain
    logic [1:0] tap_reset_sync;
    logic tap_reset_n;
    logic [1:0] gate_sync;
    logic gate_seen, acknowledge;
    logic [COUNT_BITS-1:0] tap_count;
    logic [2:0] toggle_sync;
    logic [$clog2(SILENCE_CYCLES+1)-1:0] silence;

    // handshake
    logic timed_out;
    assign timed_out = (timer == {window, 1'b0} - 1'b1);
    assign busy = (phase != IDLE);

    always_ff @(posedge clock_logic or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            timer <= '0;
            gate <= 1'b0;
            acknowledge_cleared <= 1'b0;
            acknowledge_sync <= 2'b11;
            done <= 1'b0;
            count <= '0;
            dco_fault <= 1'b0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            done <= 1'b0;
            if (abort) begin
                phase <= IDLE;
                gate <= 1'b0;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        phase <= ARM;
                        timer <= '0;
                    end

                    // the tap side must have seen the last gate fall before a new gate starts
                    ARM: begin
                        timer <= timer + 1'b1;
                        if (acknowledge_sync[1]) begin
                            phase <= GATE;
                            gate <= 1'b1;
                            acknowledge_cleared <= 1'b0;
                            timer <= '0;
                        end else if (timed_out) begin
                            phase <= IDLE;
                            dco_fault <= 1'b1;
                        end
                    end

                    GATE: begin
                        timer <= timer + 1'b1;
                        if (!acknowledge_sync[1]) acknowledge_cleared <= 1'b1;
                        if (timer == (COUNT_BITS+1)'(window) - 1'b1) begin
                            phase <= WAIT;
                            gate <= 1'b0;
                            timer <= '0;
                        end
                    end

                    WAIT: begin
                        timer <= timer + 1'b1;
                        if (!acknowledge_sync[1]) acknowledge_cleared <= 1'b1;
                        if (acknowledge_cleared && acknowledge_sync[1]) begin
                            phase <= IDLE;
                            done <= 1'b1;
                            count <= tap_count;
                        end else if (timed_out) begin
                            phase <= IDLE;
                            dco_fault <= 1'b1;
                        end
                    end
                endcase
            end
        end
    end

    // reference toggle, watched from the tap domain
    //
    // The toggle changes every second cycle. In lock the tap runs at the logic clock's frequency,
    // aligned with it or half a period away, and a toggle every cycle would be sampled at its Nyquist
    // rate, where a metastable run of equal samples can raise a false ref_lost.
    always_ff @(posedge clock_logic or negedge reset_n) begin
        if (!reset_n) begin
            toggle_enable <= 1'b0;
            reference_toggle <= 1'b0;
        end else begin
            toggle_enable <= !toggle_enable;
            if (toggle_enable) reference_toggle <= !reference_toggle;
        end
    end

    // tap domain reset: asynchronous assert, release on the tap
    always_ff @(posedge count_tap or negedge reset_pin_n) begin
        if (!reset_pin_n) tap_reset_sync <= 2'b00;
        else tap_reset_sync <= {tap_reset_sync[0], 1'b1};
    end
    assign tap_reset_n = tap_reset_sync[1];

    // tap counter
    always_ff @(posedge count_tap or negedge tap_reset_n) begin
        if (!tap_reset_n) begin
            gate_sync <= 2'b00;
            gate_seen <= 1'b0;
            acknowledge <= 1'b1;
            tap_count <= '0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_seen <= gate_sync[1];
            if (gate_sync[1] && !gate_seen) begin
                tap_count <= COUNT_BITS'(1);
                acknowledge <= 1'b0;
            end else if (gate_sync[1]) begin
                if (tap_count != '1) tap_count <= tap_count + 1'b1;
            end else if (gate_seen) begin
                acknowledge <= 1'b1;
            end
        end
    end

    // silence counter
    always_ff @(posedge count_tap or negedge tap_reset_n) begin
        if (!tap_reset_n) begin
            toggle_sync <= 3'b000;
            silence <= '0;
            ref_lost <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], reference_toggle};
            if (toggle_sync[2] != toggle_sync[1]) begin
                silence <= '0;
                ref_lost <= 1'b0;
            end else if (silence == ($bits(silence))'(SILENCE_CYCLES - 1)) begin
                ref_lost <= 1'b1;
            end else begin
                silence <= silence + 1'b1;
            end
        end
    end

endmodule

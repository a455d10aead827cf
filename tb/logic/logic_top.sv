`timescale 1ps/1ps
// control under the logic bench, whose clock, detector pair and tap edges are scheduled ahead
//
// The bench wakes once a reference period and books that period's edges here as delayed assignments,
// because a cocotb wake-up for every edge made the bench three to four times slower. A request
// word is {toggle, value, delay in ps}; the toggle makes every write an event.
module logic_top;

    // reset_n starts unknown so that the bench's first write is a falling edge
    logic reset_n, clock_logic = 1'b0, count_tap = 1'b0, standby = 1'b0, reg_write = 1'b0;
    logic [1:0] bb_pair = 2'b00;
    logic [5:0] reg_address = 6'd0;
    logic [15:0] reg_write_data = 16'd0, reg_read_data;
    logic [4:0] coarse;
    logic [30:0] medium_bus;
    logic [94:0] fine;
    logic [15:0] prop_enable;
    logic dco_enable, divider_run, lock, ref_fault, trim_fault, ref_lost, dco_fault;
    logic [7:0] release_code;

    // edge requests
    logic [31:0] clock_request = '0, pair_request = '0, rise_request = '0, fall_request = '0;
    always @(clock_request) clock_logic <= #(clock_request[23:0]) clock_request[24];
    always @(pair_request) bb_pair <= #(pair_request[23:0]) pair_request[25:24];
    always @(rise_request) count_tap <= #(rise_request[23:0]) 1'b1;
    always @(fall_request) count_tap <= #(fall_request[23:0]) 1'b0;

    control dut (
        .clock_logic, .reset_n, .standby, .bb_pair, .count_tap,
        .reg_address, .reg_write_data, .reg_write, .reg_read_data,
        .coarse, .\medium (medium_bus), .fine, .prop_enable, .dco_enable, .divider_run,
        .lock, .ref_fault, .trim_fault, .ref_lost, .dco_fault, .release_code
    );

    // parameter changes of the case, written by the bench for each build
    `include "logic_overrides.svh"

endmodule

`timescale 1ns/1ps
// every output known from the reset edge on, with the inputs toggling
module reset_test;

    logic clock_logic = 0, reset_n = 1, standby = 0, count_tap = 0, reg_write = 0;
    logic [1:0] bb_pair = 2'b00;
    logic [5:0] reg_address = 0;
    logic [15:0] reg_write_data = 0, reg_read_data;
    logic [4:0] coarse;
    logic [30:0] medium_bus;
    logic [94:0] fine;
    logic [15:0] prop_enable;
    logic dco_enable, divider_run, lock, ref_fault, trim_fault, ref_lost, dco_fault;
    logic [7:0] release_code;

    control dut (.*, .\medium (medium_bus));

    always #6.667 clock_logic = ~clock_logic;
    always #3.2 count_tap = ~count_tap;

    // one flag an output port
    logic [12:0] unknown = '0;
    function automatic logic bad(input logic [94:0] value);
        return ^value === 1'bx;
    endfunction

    always @(negedge clock_logic) if (!reset_n || $time > 20) begin
        unknown[0] |= bad(95'(coarse));
        unknown[1] |= bad(95'(medium_bus));
        unknown[2] |= bad(fine);
        unknown[3] |= bad(95'(prop_enable));
        unknown[4] |= bad(95'(dco_enable));
        unknown[5] |= bad(95'(divider_run));
        unknown[6] |= bad(95'(lock));
        unknown[7] |= bad(95'(ref_fault));
        unknown[8] |= bad(95'(trim_fault));
        unknown[9] |= bad(95'(ref_lost));
        unknown[10] |= bad(95'(dco_fault));
        unknown[11] |= bad(95'(reg_read_data));
        unknown[12] |= bad(95'(release_code));
    end

    // decisions from a fixed-seed generator, reads of every register
    int seed = 7;
    always @(posedge clock_logic) begin
        bb_pair <= 2'($urandom(seed));
        seed = seed + 1;
        reg_address <= 6'($urandom(seed) % 16);
    end

    initial begin
        #1 reset_n = 0;
        #100 reset_n = 1;
        #20000;
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

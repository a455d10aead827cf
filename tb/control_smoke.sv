`timescale 1ns/1ps
// control from reset: no X, start sequence, gears, lock, recentring
module control_smoke;

    logic clock_logic = 0, reset_n = 1, standby = 0, count_tap = 0, reg_write = 0;
    logic [1:0] bb_pair = 2'b01;
    logic [5:0] reg_address = 0;
    logic [15:0] reg_write_data = 0, reg_read_data;
    logic [4:0] coarse;
    logic [30:0] medium_bus;
    logic [62:0] fine;
    logic [15:0] prop_enable;
    logic dco_enable, divider_run, lock, ref_fault, trim_fault, ref_lost, dco_fault;
    int failures = 0;

    control #(.PRESET_COARSE(21), .PRESET_MEDIUM(16), .PRESET_FINE(32), .PRESET_PROP_UNITS(8),
              .START_GEAR(0), .RUN_DELAY(2)) dut (.*, .\medium (medium_bus));

    always #6.667 clock_logic = ~clock_logic;

    function automatic int ones(input logic [62:0] value);
        ones = 0;
        for (int i = 0; i < 63; i++) ones += value[i];
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %0t %s", $time, what);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clock_logic);
        #1;
    endtask

    task automatic read_register(input logic [5:0] address, output logic [15:0] value);
        reg_address = address;
        cycles(1);
        value = reg_read_data;
    endtask

    // every output known on every cycle after reset
    always @(negedge clock_logic) if (reset_n) begin
        // reduction XOR is X when any bit is X or Z
        if (^{reg_read_data, coarse, medium_bus, fine, prop_enable, dco_enable, divider_run,
              lock, ref_fault, trim_fault, ref_lost, dco_fault} === 1'bx)
            check(0, "X on an output");
    end

    int enable_cycle, run_cycle, medium_before, fine_before;
    logic [15:0] status;
    initial begin
        // reset, asserted after time 0 so that it is an edge
        #1 reset_n = 0;
        #1;
        check(^{coarse, medium_bus, fine, prop_enable, dco_enable, divider_run, lock} !== 1'bx, "X in reset");
        check(dco_enable == 0 && divider_run == 0, "DCO or divider on in reset");
        cycles(3);
        reset_n = 1;

        // start sequence
        enable_cycle = -1; run_cycle = -1;
        for (int i = 0; i < 12; i++) begin
            cycles(1);
            if (dco_enable && enable_cycle < 0) enable_cycle = i;
            if (divider_run && run_cycle < 0) run_cycle = i;
        end
        check(enable_cycle >= 0 && run_cycle - enable_cycle == 2, "divider_run 2 cycles after dco_enable");
        check(coarse == 21 && prop_enable == 16'h00ff, "coarse or prop_enable preset");
        check(ones(medium_bus) == 16 && ones(fine) == 32, "medium_bus or fine preset");
        check(medium_bus == 31'hffff && fine == 63'hffffffff, "thermometers from bit 0");

        // acquire: DCO fast, medium falls one unit a window of 8 cycles
        medium_before = ones(medium_bus);
        bb_pair = 2'b11;
        cycles(40);
        check(ones(medium_bus) == medium_before - 4 || ones(medium_bus) == medium_before - 5,
              $sformatf("acquire medium %0d from %0d", ones(medium_bus), medium_before));
        check(ones(fine) == 32, "fine held in acquire");

        // reversal hands over to boost without an upward medium step
        medium_before = ones(medium_bus);
        bb_pair = 2'b00;
        for (int i = 0; i < 16 && dut.gear == 0; i++) cycles(1);
        check(dut.gear == 1, $sformatf("boost after reversal, gear %0d", dut.gear));
        check(ones(medium_bus) == medium_before || ones(medium_bus) == medium_before - 1, "no upward medium step");

        // boost: 16 times the track gain, 1 code a decision
        fine_before = ones(fine);
        cycles(2);
        check(ones(fine) - fine_before == 4, $sformatf("boost step %0d", ones(fine) - fine_before));
        bb_pair = 2'b01;
        for (int i = 0; i < 60 && dut.gear == 1; i++) cycles(1);
        check(dut.gear == 2, "track after the boost stages");

        // track: 1/16 code a decision
        fine_before = ones(fine);
        bb_pair = 2'b11;
        cycles(16);
        check(fine_before - ones(fine) == 2, $sformatf("track step %0d", fine_before - ones(fine)));

        // DCO slow before lock: fine climbs past 55 and recentres by 33 with one medium step
        medium_before = ones(medium_bus);
        bb_pair = 2'b00;
        for (int i = 0; i < 400 && ones(medium_bus) == medium_before; i++) begin
            fine_before = ones(fine);
            cycles(1);
        end
        check(ones(medium_bus) == medium_before + 1, "recentre steps medium up");
        check(fine_before == 55 && ones(fine) == 56 - 33, $sformatf("recentre fine %0d to %0d", fine_before, ones(fine)));
        check(dut.gear == 2 && lock == 0, "no loss before lock");

        // lock after two quiet windows
        bb_pair = 2'b01;
        cycles(48);
        check(lock == 1, "lock after quiet windows");

        // three loud windows keep lock, the fourth loses it and returns to acquire
        bb_pair = 2'b11;
        cycles(48);
        check(lock == 1, "lock held through three loud windows");
        cycles(20);
        check(lock == 0 && dut.gear == 0, "loss returns to acquire");
        check(ones(fine) == 32, "fine to mid-scale on loss");

        // standby stops the DCO and the dividers, holds the codes
        medium_before = ones(medium_bus);
        standby = 1;
        cycles(4);
        check(dco_enable == 0 && divider_run == 0, "standby");
        check(ones(medium_bus) == medium_before, "codes held in standby");

        // ratio register
        reg_write_data = 16'd30; reg_address = 2; reg_write = 1;
        cycles(1);
        reg_write = 0;
        read_register(2, status);
        check(status == 30, "ratio register");

        if (failures == 0) $display("control_smoke PASS");
        else $display("control_smoke FAIL %0d", failures);
        $finish;
    end

endmodule

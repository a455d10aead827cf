`timescale 1ns/1fs
// control around an ideal DCO and a counting phase detector: calibration to lock, standby and wake,
// registers, reference loss and a dead DCO
module control_smoke;

    // ideal DCO: 30 MHz bands, 2 MHz medium units, 55 kHz fine units (ratio 36.4), 25 kHz proportional
    localparam real BASE_HZ = 4.8e9 - 16 * 30e6 - 13.3 * 2e6 - 47 * 55e3;
    localparam real COARSE_HZ = 30e6, MEDIUM_HZ = 2e6, FINE_HZ = 55e3, PROP_HZ = 25e3;
    localparam real RELEASE_ERROR = 0.03;          // ns, first feedback edge after the reference edge

    logic clock_logic = 0, reset_n = 1, standby = 0, count_tap = 0, reg_write = 0;
    logic [5:0] reg_address = 0;
    logic [15:0] reg_write_data = 0, reg_read_data;
    logic [4:0] coarse;
    logic [30:0] medium_bus;
    logic [94:0] fine;
    logic [15:0] prop_enable;
    logic dco_enable, divider_run, lock, ref_fault, trim_fault, ref_lost, dco_fault;
    logic [7:0] release_code;
    logic bb = 0, bb_prev = 0;
    int failures = 0;

    control dut (.*, .bb_pair({bb_prev, bb}), .\medium (medium_bus));

    // reference, logic clock at half its rate
    real reference_period = 1e9 / 150e6;
    logic reference = 0, reference_present = 1;
    always #(reference_period / 2) if (reference_present) reference = !reference;
    always @(posedge reference) clock_logic <= #0.15 !clock_logic;

    function automatic real dco_hz();
        return BASE_HZ + coarse * COARSE_HZ + $countones(medium_bus) * MEDIUM_HZ + $countones(fine) * FINE_HZ
               - (bb ? $countones(prop_enable) * PROP_HZ : 0.0);
    endfunction

    // dividers released on a reference edge; the detector compares edge counts since the release
    logic running = 0, dead = 0, decision = 0;
    int reference_edges = 0, feedback_edges = 0;
    real next_toggle = 0;
    always @(posedge reference) begin
        if (!(divider_run && dco_enable)) begin
            running = 0;
        end else if (!running) begin
            running = 1;
            reference_edges = 0;
            feedback_edges = 0;
            next_toggle = $realtime + reference_period + RELEASE_ERROR;
        end else begin
            reference_edges++;
            decision = (feedback_edges >= reference_edges);
        end
    end
    always @(negedge reference) begin
        bb_prev <= bb;
        bb <= decision;
    end

    // tap toggles every 32 DCO cycles, one feedback edge each
    always begin
        wait (running);
        #(next_toggle - $realtime);
        if (running) begin
            if (!dead) begin
                count_tap = !count_tap;
                feedback_edges++;
            end
            next_toggle = next_toggle + 32.0e9 / dco_hz();
        end
    end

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

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        reg_address = address;
        reg_write_data = value;
        reg_write = 1;
        cycles(1);
        reg_write = 0;
    endtask

    task automatic wait_lock(input int limit, output int taken);
        taken = 0;
        while (!lock && taken < limit) begin
            cycles(1);
            taken++;
        end
    endtask

    // every output known on every cycle after reset
    always @(negedge clock_logic) if (reset_n) begin
        if (^{reg_read_data, coarse, medium_bus, fine, prop_enable, dco_enable, divider_run,
              lock, ref_fault, trim_fault, ref_lost, dco_fault, release_code} === 1'bx)
            check(0, "X on an output");
    end

    int taken, enable_cycle, run_cycle, medium_before, fine_before;
    logic [15:0] value, status, high_count;
    real phase_start;
    initial begin
        // reset, asserted after time 0 so that it is an edge
        #1 reset_n = 0;
        #1;
        check(^{coarse, medium_bus, fine, prop_enable, dco_enable, divider_run, lock} !== 1'bx, "X in reset");
        check(dco_enable == 0 && divider_run == 0, "DCO or divider on in reset");
        check(release_code == 128, $sformatf("release code %0d in reset", release_code));
        cycles(3);
        reset_n = 1;

        // bias wait, then the DCO start with the dividers held
        enable_cycle = -1;
        for (int i = 0; i < 200 && enable_cycle < 0; i++) begin
            cycles(1);
            if (dco_enable) enable_cycle = i;
        end
        check(enable_cycle >= 148 && enable_cycle <= 153, $sformatf("DCO enabled after %0d cycles", enable_cycle));
        run_cycle = -1;
        for (int i = 0; i < 400 && run_cycle < 0; i++) begin
            cycles(1);
            if (divider_run) run_cycle = i;
        end
        check(run_cycle >= 299 && run_cycle <= 305, $sformatf("first count %0d cycles after the DCO start", run_cycle));
        check(prop_enable == 0 && $countones(medium_bus) == 16 && $countones(fine) == 47,
              "band search codes: units off, medium 16, fine 47");

        // a trim multiple written while the trim's first count runs waits for the next trim
        for (int i = 0; i < 4000; i++) begin
            read_register(6'h01, status);
            if (status[11:8] == 4'd3) break;
        end
        check(status[11:8] == 4'd3, "trim reached");
        cycles(100);
        write_register(6'h0c, 16'd1);

        // calibration, acquire, boost, ratio and track to lock, well inside 200 us
        wait_lock(15000, taken);
        check(lock == 1, "lock from reset");
        $display("lock from reset at %.1f us", $realtime / 1e3);
        read_register(6'h01, status);
        check(status[11:8] == 4'd9 && status[5] == 1 && status[4:1] == 0,
              $sformatf("track, calibrated, no fault: status %h", status));
        read_register(6'h06, value);
        check(value == 9, $sformatf("proportional units %0d, round(176 / 20)", value));
        read_register(6'h05, value);
        check(value >= 35 && value <= 37, $sformatf("measured ratio %0d, DCO 36.4", value));
        $display("ratio %0d, coarse %0d, medium %0d, fine %0d", value, coarse, $countones(medium_bus),
                 $countones(fine));
        read_register(6'h0e, value);
        check(value == 1, $sformatf("%0d calibrations", value));
        check(coarse == 16, $sformatf("coarse %0d", coarse));
        // every feedback edge lands late of its reference edge here, so the release trim clears every bit
        read_register(6'h0f, value);
        check(value == 0 && release_code == 0, $sformatf("release code %0d, register %0d", release_code, value));
        read_register(6'h08, value);
        read_register(6'h09, high_count);
        check(value >= 1520 && value <= 1535 && high_count - value >= 18 && high_count - value <= 22,
              $sformatf("trim counts %0d and %0d, both at W = 1536", value, high_count));
        read_register(6'h0c, value);
        check(value == 1, $sformatf("trim multiple %0d written", value));
        write_register(6'h0c, 16'd3);
        check(dco_hz() > 4.798e9 && dco_hz() < 4.802e9, $sformatf("DCO %.4f GHz in lock", dco_hz() / 1e9));
        cycles(2000);
        check(lock == 1, "lock held");
        read_register(6'h0a, value);
        check(value >= 511 && value <= 513, $sformatf("watch count %0d in lock", value));
        check(feedback_edges - reference_edges >= -1 && feedback_edges - reference_edges <= 1, "phase held");

        // standby keeps the codes and stops the DCO and dividers
        standby = 1;
        cycles(4);
        check(dco_enable == 0 && divider_run == 0 && lock == 0, "standby");
        medium_before = $countones(medium_bus);
        fine_before = $countones(fine);
        cycles(100);
        check($countones(medium_bus) == medium_before && $countones(fine) == fine_before, "codes held in standby");

        // calibrated wake: DCO first, dividers released afresh, relock without a lock count
        standby = 0;
        enable_cycle = -1; run_cycle = -1;
        for (int i = 0; i < 20 && run_cycle < 0; i++) begin
            cycles(1);
            if (dco_enable && enable_cycle < 0) enable_cycle = i;
            if (divider_run && run_cycle < 0) run_cycle = i;
        end
        check(run_cycle - enable_cycle == 6, $sformatf("release %0d cycles after wake", run_cycle - enable_cycle));
        wait_lock(300, taken);
        check(lock == 1, $sformatf("relock after wake in %0d cycles", taken + 6));
        $display("relock %0d logic cycles after wake", taken + 6);
        read_register(6'h0e, value);
        check(value == 1, "no recalibration on a calibrated wake");

        // ratio register clamps and flags
        write_register(6'h05, 16'd70);
        read_register(6'h05, value);
        check(value == 60 && trim_fault == 1, "written ratio clamped to 60");
        write_register(6'h05, 16'd36);
        read_register(6'h05, value);
        check(value == 36 && trim_fault == 0, "written ratio 36");

        // forced codes drive the banks
        write_register(6'h02, {3'd0, 5'd7, 3'd0, 5'd21});
        write_register(6'h03, 16'd90);
        write_register(6'h00, 16'h0004);
        cycles(2);
        check(coarse == 7 && $countones(medium_bus) == 21 && fine == {5'd0, {90{1'b1}}}, "forced codes");
        write_register(6'h00, 16'h0000);

        // reference stops: ref_lost and lock low from the tap domain within 150 ns
        write_register(6'h02, {3'd0, 5'd16, 3'd0, 5'd13});
        write_register(6'h03, 16'd47);
        write_register(6'h00, 16'h0004);
        write_register(6'h00, 16'h0000);
        wait_lock(3000, taken);
        check(lock == 1, "lock before the reference stops");
        reference_present = 0;
        phase_start = $realtime;
        wait (ref_lost == 1 || $realtime > phase_start + 1000);
        #0.01;
        check(ref_lost && lock == 0 && $realtime - phase_start < 150,
              $sformatf("ref_lost %0d after %.0f ns", ref_lost, $realtime - phase_start));
        reference_present = 1;
        cycles(20);
        check(ref_lost == 0, "ref_lost clears when the reference returns");

        // dead DCO: the first band-search count times out
        dead = 1;
        reset_n = 0;
        cycles(3);
        reset_n = 1;
        cycles(450 + 20 + 3 * 256);
        check(dco_fault == 1 && dco_enable == 1, "dco_fault on a dead DCO, DCO kept on");
        read_register(6'h01, status);
        check(status[11:8] == 4'd12, $sformatf("fault state, status %h", status));

        if (failures == 0) $display("control_smoke PASS");
        else $display("control_smoke FAIL %0d", failures);
        $finish;
    end

endmodule

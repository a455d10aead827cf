`timescale 1ns/1ps
// control with one input vector and the output vector in ports of 32 bits or fewer, for ngspice d_cosim
module control_cosim #(
    parameter int PRESET_COARSE = 16,
    parameter int PRESET_MEDIUM = 16,
    parameter int PRESET_FINE = 47,
    parameter int PRESET_PROP_UNITS = 8,
    parameter int PRESET_RATIO = 33,
    parameter int START_GEAR = 1,
    parameter int RUN_DELAY = 2,           // logic cycles the dividers are held at each release
    parameter bit WARM_START = 0,
    parameter bit HOLD_CODES = 0
) (
    input  logic [5:0]  in_vec,            // {clock_logic, reset_n, standby, bb_prev, bb, count_tap}
    output logic [4:0]  out_coarse,
    output logic [30:0] out_medium,
    output logic [30:0] out_fine_upper,    // fine[94:64]
    output logic [31:0] out_fine_middle,   // fine[63:32]
    output logic [31:0] out_fine_lower,    // fine[31:0]
    output logic [15:0] out_prop_enable,
    output logic [2:0]  out_flags,         // {dco_enable, divider_run, lock}
    output logic [7:0]  out_release
);

    // The Icarus shim of d_cosim handles ports of at most 32 bits, so the output vector
    // {coarse, medium, fine, prop_enable, dco_enable, divider_run, lock, release_code} is split at port
    // boundaries; d_cosim lists the ports in order, most significant bit first, so the
    // node order is that of the whole vector.

    logic [15:0] reg_read_data;
    logic ref_fault, trim_fault, ref_lost, dco_fault;

    // register bus idle in co-simulation
    control #(
        .PRESET_COARSE(PRESET_COARSE),
        .PRESET_MEDIUM(PRESET_MEDIUM),
        .PRESET_FINE(PRESET_FINE),
        .PRESET_PROP_UNITS(PRESET_PROP_UNITS),
        .PRESET_RATIO(PRESET_RATIO),
        .START_GEAR(START_GEAR),
        .RELEASE_CYCLES(RUN_DELAY),
        .WARM_START(WARM_START),
        .HOLD_CODES(HOLD_CODES)
    ) logic_top (
        .clock_logic(in_vec[5]),
        .reset_n(in_vec[4]),
        .standby(in_vec[3]),
        .bb_pair(in_vec[2:1]),
        .count_tap(in_vec[0]),
        .reg_address(6'd0),
        .reg_write_data(16'd0),
        .reg_write(1'b0),
        .reg_read_data(reg_read_data),
        .coarse(out_coarse),
        .\medium (out_medium),
        .fine({out_fine_upper, out_fine_middle, out_fine_lower}),
        .prop_enable(out_prop_enable),
        .dco_enable(out_flags[2]),
        .divider_run(out_flags[1]),
        .lock(out_flags[0]),
        .ref_fault(ref_fault),
        .trim_fault(trim_fault),
        .ref_lost(ref_lost),
        .dco_fault(dco_fault),
        .release_code(out_release)
    );

endmodule

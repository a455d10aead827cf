current_design control

set logic_period 13.333
set reference_period [expr {$logic_period / 2}]

# clocks
create_clock -name clock_logic -period $logic_period [get_ports clock_logic]
create_clock -name count_tap -period $logic_period [get_ports count_tap]

# The tap runs from the DCO and clock_logic from the reference. The handshake and the silence
# monitor cross between them through synchronisers only.
set_clock_groups -name logic_and_tap -asynchronous -group [get_clocks clock_logic] -group [get_clocks count_tap]

# 5 % derate on cells and nets, early and late, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set logic_edge [at_mean_arrival clock_logic]
set tap_edge [at_mean_arrival count_tap]

# Decision pair: bb changes on every falling ref_clock edge, which comes half a reference period
# before the clock_logic edge that takes it and half a reference period after the edge before.
# The detector's clock-to-bb delay is taken as 0.5 ns.
set detector_delay 0.5
set bb_inputs [get_ports {bb_pair[*]}]
set_input_delay {*}$logic_edge -max [expr {$logic_period - $reference_period / 2 + $detector_delay}] $bb_inputs
set_input_delay {*}$logic_edge -min [expr {$reference_period / 2 + $detector_delay}] $bb_inputs

# register bus, reset and standby from the host on clock_logic
set host_inputs [get_ports {reg_address[*] reg_write_data[*] reg_write reset_n standby}]
set_input_delay {*}$logic_edge -max 4.0 $host_inputs
set_input_delay {*}$logic_edge -min 0.4 $host_inputs

# Codes and enables leave 4 ns of the cycle to the bank drivers and their wiring across the DCO.
set logic_outputs [get_ports {coarse[*] medium[*] fine[*] prop_enable[*] dco_enable divider_run
                              release_code[*] reg_read_data[*] lock ref_fault trim_fault dco_fault}]
set_output_delay {*}$logic_edge -max 4.0 $logic_outputs
set_output_delay {*}$logic_edge -min 0.0 $logic_outputs

# ref_lost comes from the tap domain, which also forces lock low
set tap_outputs [get_ports {ref_lost lock}]
set_output_delay {*}$tap_edge -max 4.0 -add_delay $tap_outputs
set_output_delay {*}$tap_edge -min 0.0 -add_delay $tap_outputs

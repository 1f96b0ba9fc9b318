# ixora_block timing at tt
# Reads the routed netlist and its parasitics with the kit's and the project's tt Liberty.
set root $::env(IXORA_ROOT)
set results $root/build/block/results/sky130hd/ixora_block/base

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty $root/build/lib/ixora__tt_025C_1v80.lib
read_verilog $results/6_final.v
link_design ixora_block
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -digits 3

# register-to-register paths, which set the shortest period
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
  -format end -group_path_count 6 -endpoint_path_count 1 -digits 3
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -digits 3

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_clock_min_period

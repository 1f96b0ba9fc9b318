# ixora_block timing at tt
current_design ixora_block

set clk_period 5.0
set io_share 0.2

create_clock -name core_clock -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $io_share}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock core_clock [all_outputs]

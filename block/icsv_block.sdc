# icsv_block timing
current_design icsv_block

# Virtual clock, since the block has no clock pin
set period 5.0
set io_share 0.2
create_clock -name virtual_clock -period $period

# Port budgets
set_input_delay [expr {$period * $io_share}] -clock virtual_clock [all_inputs]
set_output_delay [expr {$period * $io_share}] -clock virtual_clock [all_outputs]

current_design caiven_core

# CLOCKS
# The kit's Liberty counts in ps and fF.
set period 4000

create_clock -name clk_ref -period $period [get_ports clk_ref]
create_clock -name fref_s -period $period   ;# virtual: the samplers and the count register, in phase with clk_ref

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set tile_inputs [get_ports {rst_n level_request config_* override_*}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

set_input_delay -clock clk_ref [expr {0.2 * $period}] $tile_inputs
set_output_delay -clock clk_ref [expr {0.2 * $period}] [all_outputs]

# EXCEPTIONS
# State and align leave the samplers, and count its ckr register, at most 0.2 and 1.1 ns after the fref_s rise.
set_input_delay -clock fref_s -max 200 [get_ports {state[*] align}]
set_input_delay -clock fref_s -min 0 [get_ports {state[*] align}]
set_input_delay -clock fref_s -max 1100 [get_ports {count[*]}]
set_input_delay -clock fref_s -min 0 [get_ports {count[*]}]

# The tile holds level[2:0] from its request until level_ack, and it is read only behind the request's synchroniser.
set_false_path -from [get_ports {level[*]}]

# The synchronised reset's release is timed as recovery and removal on every register it clears.
set sta_recovery_removal_checks_enabled 1

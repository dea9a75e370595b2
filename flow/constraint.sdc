# Controller constraints
current_design rcf_ctrl

# 40 MHz: the ring at fast_cold runs 22.8 MHz at code 0 and up to about 36 MHz with the whole tune range that the model bench characterises
set clk_period 25.0

create_clock -name ring -period $clk_period [get_ports clk]

# Drive and load of the analog blocks
set_input_transition 0.2 [all_inputs]
set_load [get_property [lindex [get_lib_pins */sg13g2_buf_2/A] 0] capacitance] [all_outputs]

# Port budgets
set inputs [list [get_ports dec] [get_ports force_code] [get_ports code_in*] [get_ports trim_coarse*] [get_ports trim_fine*]]
set_input_delay [expr {0.2 * $clk_period}] -clock ring $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock ring [all_outputs]

# en clears the synchroniser at any time and only its release is retimed, so it keeps a one-period bound and no hold check
set_input_delay 0.0 -clock ring [get_ports en]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports en]
set_false_path -hold -from [get_ports en]

###############################################################################
# Created by write_sdc
###############################################################################
current_design soft_start
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {en}]
set_input_delay 40.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {en}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {rst_n}]
set_input_delay 40.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {release}]
set_false_path\
    -from [list [get_ports {hold_cycles[0]}]\
           [get_ports {hold_cycles[1]}]\
           [get_ports {hold_cycles[2]}]\
           [get_ports {hold_cycles[3]}]\
           [get_ports {hold_cycles[4]}]\
           [get_ports {hold_cycles[5]}]\
           [get_ports {hold_cycles[6]}]\
           [get_ports {hold_cycles[7]}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {release}]
set_drive -rise 0.1000 [get_ports {clk}]
set_drive -fall 0.1000 [get_ports {clk}]
set_drive -rise 0.0000 [get_ports {en}]
set_drive -fall 0.0000 [get_ports {en}]
set_drive -rise 0.0000 [get_ports {rst_n}]
set_drive -fall 0.0000 [get_ports {rst_n}]
set_drive -rise 0.0000 [get_ports {hold_cycles[7]}]
set_drive -fall 0.0000 [get_ports {hold_cycles[7]}]
set_drive -rise 0.0000 [get_ports {hold_cycles[6]}]
set_drive -fall 0.0000 [get_ports {hold_cycles[6]}]
set_drive -rise 0.0000 [get_ports {hold_cycles[5]}]
set_drive -fall 0.0000 [get_ports {hold_cycles[5]}]
set_drive -rise 0.0000 [get_ports {hold_cycles[4]}]
set_drive -fall 0.0000 [get_ports {hold_cycles[4]}]
set_drive -rise 0.0000 [get_ports {hold_cycles[3]}]
set_drive -fall 0.0000 [get_ports {hold_cycles[3]}]
set_drive -rise 0.0000 [get_ports {hold_cycles[2]}]
set_drive -fall 0.0000 [get_ports {hold_cycles[2]}]
set_drive -rise 0.0000 [get_ports {hold_cycles[1]}]
set_drive -fall 0.0000 [get_ports {hold_cycles[1]}]
set_drive -rise 0.0000 [get_ports {hold_cycles[0]}]
set_drive -fall 0.0000 [get_ports {hold_cycles[0]}]
set_input_transition 0.6000 [get_ports {clk}]
set_input_transition 0.6000 [get_ports {en}]
set_input_transition 0.6000 [get_ports {rst_n}]
set_input_transition 0.6000 [get_ports {hold_cycles[7]}]
set_input_transition 0.6000 [get_ports {hold_cycles[6]}]
set_input_transition 0.6000 [get_ports {hold_cycles[5]}]
set_input_transition 0.6000 [get_ports {hold_cycles[4]}]
set_input_transition 0.6000 [get_ports {hold_cycles[3]}]
set_input_transition 0.6000 [get_ports {hold_cycles[2]}]
set_input_transition 0.6000 [get_ports {hold_cycles[1]}]
set_input_transition 0.6000 [get_ports {hold_cycles[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

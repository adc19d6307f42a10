# ==============================================================================
# soft_start.sdc    Constraints of the soft-start sequencer
# ==============================================================================

# clock
create_clock -name clk -period 100 [get_ports clk]
set_propagated_clock [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers
# The 1 ns edges of the bench's sources are 0.6 ns between 20% and 80%.
# The clock comes through 100 ohm, the other inputs straight from sources.
set_drive            0.1 [get_ports clk]
set_drive            0   [get_ports {rst_n en hold_cycles[*]}]
set_input_transition 0.6 [all_inputs]

# inputs
# rst_n and en move between the falling clock edge and 40 ns after it.
set_input_delay -clock clk -clock_fall -max 40 [get_ports {rst_n en}]
set_input_delay -clock clk -clock_fall -min 0  [get_ports {rst_n en}]

# hold_cycles is a static setting strapped on pins, so its paths are not timed.
set_false_path -from [get_ports {hold_cycles[*]}]

# output
# release drives 100 ohm and 20 fF at the level shifter's input.
set_load 0.020 [get_ports release]
set_output_delay -clock clk -max 0 [get_ports release]
set_output_delay -clock clk -min 0 [get_ports release]

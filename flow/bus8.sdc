# Shared bus: ports timed against a 10 ns virtual clock

create_clock -name vclk -period 10.0

# Ports
set_input_delay 2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell evf16__inv_4 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

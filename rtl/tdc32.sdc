# tdc32: one clock, STOP.  START is the measured event: its paths through the delay line
# into the samplers are the measurement, not timing paths -> false path.
current_design tdc32
create_clock -name stop -period 5.0 [get_ports stop]
set_false_path -from [get_ports start]
set_false_path -from [get_ports rst_n]
set_output_delay 1.0 -clock stop [get_ports {code[*]}]
set_load 0.005 [all_outputs]

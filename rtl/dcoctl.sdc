# dcoctl: the loop filter runs on FB.  REF is what the bang-bang PD measures (sampled
# asynchronously by design), the ring is a combinational loop (STA breaks it) and its
# output is a free-running clock: none of these are timing paths.
current_design dcoctl
create_clock -name fbclk -period 10.0 [get_ports fbclk]
set_false_path -from [get_ports {refclk rst_n run kp[*] ki[*]}]
set_false_path -to [get_ports dco_out]
set_output_delay 1.0 -clock fbclk [get_ports {code[*] pd_q}]
set_load 0.005 [all_outputs]

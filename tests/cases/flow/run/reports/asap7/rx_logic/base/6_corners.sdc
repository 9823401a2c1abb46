###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck625 -period 1600.0000 [get_ports {ck625}]
set_propagated_clock [get_clocks {ck625}]
set_input_delay 200.0000 -clock [get_clocks {ck625}] -min -add_delay [get_ports {err}]
set_input_delay 600.0000 -clock [get_clocks {ck625}] -max -add_delay [get_ports {err}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

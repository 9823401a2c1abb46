# rx_logic at 625 MHz; asap7 times are in ps and capacitances in fF
current_design rx_logic

set period 1600
create_clock -name ck625 -period $period [get_ports ck625]

# input drive and output load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# rxd and err change on the rising edge of ck1g25, and ck625 toggles on its falling edge, so a new
# half arrives about 400 ps after each edge of ck625 and is taken at the next one (rx_word uses both
# edges). We allow 200 ps either way for the divider's and deserialisers' delays and the wires.
set half_window 400
set slice_skew 200
set slice_inputs [get_ports {rxd[*] err}]
set_input_delay -clock ck625 -max [expr {$half_window + $slice_skew}] $slice_inputs
set_input_delay -clock ck625 -min [expr {$half_window - $slice_skew}] $slice_inputs
set_input_delay -clock ck625 -clock_fall -add_delay -max [expr {$half_window + $slice_skew}] $slice_inputs
set_input_delay -clock ck625 -clock_fall -add_delay -min [expr {$half_window - $slice_skew}] $slice_inputs

# host register port
set host_budget [expr {$period / 4}]
set host_inputs [get_ports {reg_address[*] reg_write_data[*] reg_write}]
set_input_delay -clock ck625 -max $host_budget $host_inputs
set_input_delay -clock ck625 -min 0 $host_inputs

# outputs
# The codes and cal hold for many words, but we time them as the word and the readback.
set_output_delay -clock ck625 -max $host_budget [all_outputs]
set_output_delay -clock ck625 -min 0 [all_outputs]

# rcal_hi comes from the termination replica's comparator, clocked by ck625 through the slice's own
# delays, so its phase to our clock is unknown. It reaches only the two flops of term_search's
# synchroniser, where a late bit costs at most one of a step's seven samples, so it is left untimed.
set_false_path -from [get_ports rcal_hi]

# rst_n is asynchronous and reaches only the two flops of reset_sync, which time its release
set_false_path -from [get_ports rst_n]

# on-chip variation, cells and nets, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

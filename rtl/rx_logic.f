rtl/rx_logic_pkg.sv
rtl/prbs_gen.sv
rtl/prbs_check.sv
rtl/code_loop.sv
rtl/trim_search.sv
rtl/term_search.sv
rtl/rx_sequencer.sv
rtl/rx_registers.sv
rtl/reset_sync.sv
rtl/rx_word.sv
rtl/rx_logic.sv

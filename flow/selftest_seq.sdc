# ------------------------------------------------------------------------------
# selftest_seq.sdc    sequencer clock, pin delays and derates
# ------------------------------------------------------------------------------

current_design selftest_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set clk_period 100.0
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports CLK]

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
set_input_delay  $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.01                          [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

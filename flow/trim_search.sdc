# trim_search runs once at power-up from the SoC clock. A wearable SoC with a Bluetooth
# radio has its 32 MHz crystal running whenever the radio can be, and the search needs
# no faster clock, since every sample pair is tens of microseconds apart.
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# detector words, strobe and start come from SoC registers on the same clock
set data_inputs [get_ports {start sample_valid vin_ripple[*] vout_ripple[*]}]
set_input_delay -clock clk -max [expr {0.4 * $period}] $data_inputs
set_input_delay -clock clk -min 1.0 $data_inputs

# The reset is released by the SoC's reset synchroniser, whose flop sits behind its own
# clock tree and drives a long wire, so its release is given a real window. With a zero
# minimum delay the removal check would be judged against an edge that no flop sees.
set_input_delay -clock clk -max 8.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.5 [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {start sample_valid vin_ripple[*] vout_ripple[*] rst_n}]

# trim runs to the bank's switch drivers in the analog block, done and fallback to SoC registers
set_output_delay -clock clk -max [expr {0.4 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

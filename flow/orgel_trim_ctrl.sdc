current_design orgel_trim_ctrl

# CLOCK
set sclk_period 20.0
create_clock -name sclk -period $sclk_period [get_ports SCLK]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks sclk]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# TESTER PORT
# The tester moves SDI, SLOAD and RST_N within 2 ns of the falling SCLK edge and samples
# SDO 5 ns ahead of the next rising edge. Hold is checked as if an input could move 1 ns
# after the rising edge. RST_N is released with SCLK idle, so recovery and removal are
# timed like the data.
set tester_inputs [get_ports {SDI SLOAD RST_N}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock sclk -max [expr {$sclk_period / 2 + 2.0}] $tester_inputs
set_input_delay -clock sclk -min 1.0 $tester_inputs
set_load 0.01 [get_ports SDO]
set_output_delay -clock sclk -max 5.0 [get_ports SDO]
set_output_delay -clock sclk -min 0.0 [get_ports SDO]

# DAC BITS
# The DAC reads CODE as static levels, so a period bounds the skew between its bits.
set_load 0.02 [get_ports {CODE[*]}]
set_output_delay -clock sclk -max 0.0 [get_ports {CODE[*]}]
set_output_delay -clock sclk -min 0.0 [get_ports {CODE[*]}]

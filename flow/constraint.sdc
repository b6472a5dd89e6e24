# Configuration clock and the array's bus, for the column's sequencer and the pixel's register

source /opt/signoff/sdc.tcl

# The array runs the configuration clock at 500 kHz. We time it at 50 MHz to keep a wide margin.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Bus drivers and the switch drivers in the pixel
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk] $inputs]
set_load 0.01 $outputs

# The controller launches the bus on the rising edge, and the bus reaches the column and the pixels between
# 1 and 6 ns later. It releases rst_n from the same clock. The pixel's gain and settle lines drive switches
# only, and the column's done lines reach the pixels' registers within the bus's own budget, so every output
# must be settled 4 ns before the next edge.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 6.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# The done lines run up the column from the sequencer to every pixel's register. The sequencer must
# settle them 10 ns after the edge, and they reach the farthest register by 12 ns.
foreach name {lna_done vga_done} {
  set port [get_ports -quiet $name]
  if {$port eq ""} {
    continue
  }
  if {[get_property $port direction] eq "input"} {
    set_input_delay {*}$outside -max 12.0 $port
  } else {
    set_output_delay {*}$outside -max [expr {$clk_period - 10.0}] $port
  }
}

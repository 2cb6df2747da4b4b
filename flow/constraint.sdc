# Calibration logic (sar): the specification's 1 MHz clock, and the ports as the analog
# front end drives and loads them. Times in ns, capacitance in pF (the kit's Liberty units).
#
# Choice of port budgets: comp comes from the comparator, which judges the code set on the
# previous edge, and cal_en and rst_n from the power-up sequencer; each is settled within half
# a period (input -max 500 ns) and may move right at the edge (-min 0). code[5:0] sets the
# trim DAC and cal_done goes back to the sequencer; they hold past the edge (output -min 0)
# and leave the DAC and comparator half a period to settle (output -max 500 ns).
# Inputs are driven as by sg13g2_buf_4; each output carries 10 fF of switch gates and wire.

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set inputs  [get_ports {rst_n cal_en comp}]
set outputs [get_ports {code[*] cal_done}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n cal_en comp}]
set_load 0.01 $outputs

# 5 % derates, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Port budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.5 * $period}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.5 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

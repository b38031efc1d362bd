current_design trimctl

# MACRO TIMING
# The sram64x4 timing bench's figures, in ns against CLK rising at 50%, the worse of slow and fast
# (signoff sim, timing bench, control path schematic and write column extracted). Setup is taken at
# a 100 ps CLK edge and hold at a 300 ps edge. The setup figures are 0 at fast and -0.005 at slow.
# Hold and CLK to Q are the slow figures, and the shortest CLK to Q the fast one.
set macro_setup_cen 0.000
set macro_setup_wen 0.000
set macro_setup_a   0.000
set macro_setup_d   0.000
set macro_hold_cen  0.085
set macro_hold_wen  0.085
set macro_hold_a    0.085
set macro_hold_d    0.085
set macro_clk_q_max 2.650
set macro_clk_q_min 1.676

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# MACRO PINS
# TRIM is static during an access (it moves only in a cycle with CEN low) and takes the data class.
set_output_delay -clock clk -max $macro_setup_cen [get_ports cen]
set_output_delay -clock clk -min [expr {-$macro_hold_cen}] [get_ports cen]
set_output_delay -clock clk -max $macro_setup_wen [get_ports wen]
set_output_delay -clock clk -min [expr {-$macro_hold_wen}] [get_ports wen]
set_output_delay -clock clk -max $macro_setup_a [get_ports {a[*]}]
set_output_delay -clock clk -min [expr {-$macro_hold_a}] [get_ports {a[*]}]
set_output_delay -clock clk -max $macro_setup_d [get_ports {d[*] trim[*]}]
set_output_delay -clock clk -min [expr {-$macro_hold_d}] [get_ports {d[*] trim[*]}]
set_input_delay  -clock clk -max $macro_clk_q_max [get_ports {q[*]}]
set_input_delay  -clock clk -min $macro_clk_q_min [get_ports {q[*]}]

# SYSTEM PINS
set system_io [expr {0.2 * $clk_period}]
set_input_delay  -clock clk $system_io [get_ports {rst_n start}]
set_output_delay -clock clk $system_io [get_ports {busy done code[*] first_pass[*] no_guard no_pass}]

# about 10 fF of macro pin and wire on every output
set_load 0.01 [all_outputs]

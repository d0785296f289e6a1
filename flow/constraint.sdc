# kuscal_ctrl constraints

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set register_inputs [get_ports {rst_n code[*] cmd[*] cmd_code[*] cmd_start load_en load_addr[*] load_data[*] rd_addr[*]}]
set latch_outputs [get_ports {cells[*] caldac[*] trim[*] cal sela selb pre stb en}]
set status_outputs [get_ports {rd_data[*] busy cal_clip}]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $register_inputs [get_ports cmp]]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# Inputs leave registers clocked on the same edge
set_input_delay {*}$outside -max 2.0 $register_inputs
set_input_delay {*}$outside -min 0.2 $register_inputs

# STB reaches the comparator through its latch after the falling edge, and
# CMP follows within 0.72 ns (cmp_decision bench), so CMP is budgeted 1.5 ns
# past that edge. The comparator's SR latch holds CMP until the next strobe.
set_input_delay {*}$outside -max 6.5 [get_ports cmp]
set_input_delay {*}$outside -min 5.0 [get_ports cmp]

# The latches open on the falling edge, where every cell must switch at once,
# so these outputs are given half a period.
set_output_delay {*}$outside -max 5.0 $latch_outputs
set_output_delay {*}$outside -min 0.0 $latch_outputs

# Read-back and status go to registers on the next rising edge
set_output_delay {*}$outside -max 2.0 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs

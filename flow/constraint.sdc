# ----------------------------------------------------------------------------
# constraint.sdc   wtv_logic timing at 100 MHz
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_max_fanout 8 [current_design]

# The launch flop's D pin (2.5 fF) and 5 fF of wire
set_load 0.008 [get_ports fire]

# A code bit drives the plate switch and keeper gates of 2^k units (1.6 um
# each), its own inverter (0.6 um) and 5 fF of wire, at 1.54 fF per um.
for {set bit 0} {$bit < 5} {incr bit} {
    set gate_um [expr {1.6 * (1 << $bit) + 0.6}]
    set_load [expr {0.005 + 0.00154 * $gate_um}] [get_ports "code\[$bit\]"]
}

# Port budgets
# Budgets count from the mean clock arrival at the registers once the tree
# is built, because the registers that drive and take these ports sit
# behind a tree of their own.
set outside [at_mean_arrival clk]

# Register outputs
# d, we, rst_n and the shared Gray count leave kit flops on clk, whose clock
# to Q spans 0.1 ns (fast, light load) to 0.5 ns (slow, 40 fF).
set clock_to_q_min 0.1
set clock_to_q_max 0.5
set registered [get_ports {d[*] we rst_n}]
set_input_delay {*}$outside -max $clock_to_q_max $registered
set_input_delay {*}$outside -min $clock_to_q_min $registered

# Shared Gray count
set_input_delay {*}$outside -max 2.0 [get_ports {gray[*]}]
set_input_delay {*}$outside -min $clock_to_q_min [get_ports {gray[*]}]

# Launch flop and plate switches
# The launch flop (sg13g2_dfrbpq_1 on vdda, on clk) needs up to 0.4 ns of
# setup and 0.1 ns of hold at slow. The data wire into the core adds 0.2 ns
# to the setup, and its clock may arrive 0.1 ns late, which adds to the hold.
set_output_delay {*}$outside -max 0.6  [all_outputs]
set_output_delay {*}$outside -min -0.2 [all_outputs]

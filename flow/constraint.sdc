# CLOCKS
set period 2857.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The fault latch is clocked by trip (ocp_a | ocp_b), straight from the
# overcurrent comparators. A clock on both ports lets the timer follow an
# overcurrent edge through the latch to bridge_en and fault.
create_clock -name trip -period $period [get_ports {ocp_a ocp_b}]

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# The comparators answer the trim codes that these registers launch, so once
# the tree is built the port delays count from a register's clock pin and
# follow the tree's latency at each corner.
set reference {}
if {$tree_built} {
    set clock_pins {}
    foreach pin [all_registers -clock clk -clock_pins] {
        lappend clock_pins [get_full_name $pin]
    }
    set reference [list -reference_pin [lindex [lsort $clock_pins] 0]]
}
set data_inputs [get_ports {cal_en cmp_a cmp_b}]
set data_outputs [get_ports {trim_a[*] trim_b[*] hyst_en tri_hold in_short cal_done}]
set_input_delay -max [expr {0.2 * $period}] -clock clk {*}$reference $data_inputs
set_input_delay -min 0.0 -clock clk {*}$reference $data_inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk {*}$reference $data_outputs
set_output_delay -min 0.0 -clock clk {*}$reference $data_outputs

# No clock samples bridge_en and fault outside the block. Their bound is the
# overcurrent response below.
set_output_delay 0.0 -clock clk [get_ports {bridge_en fault}]

# OVERCURRENT PATH
# From the comparators' edge to bridge_en and fault, with the path to the
# latch's clock pin included
set_max_delay 10.0 -from [get_clocks trip] -to [get_ports {bridge_en fault}]

# The latch output is taken into clk by fault_sync, a two-flop synchroniser,
# and trip itself by fault_level. Both keep a delay bound, and hold has no
# meaning between the two clocks.
set_max_delay 10.0 -from [get_clocks trip] -to [get_clocks clk] -ignore_clock_latency
set_false_path -hold -from [get_clocks trip]

# RESET
# rst_n asserts at any time and is released into clk by reset_sync. The
# registers that it clears directly (reset_sync, fault_sync and the fault
# latch) get a bounded delay in place of recovery, and no removal check.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 10.0 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# CLOCK
# The comparator clock is LO/16, and the highest LO at any corner is 2.742 GHz (fast_cold, band 0)
create_clock -name clk -period 5.83 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
# Note that the kit's slow Liberty is characterised at 1.08 V, while the macro's rail goes down to 1.0 V.
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORT GROUPS
set async_inputs {en rst_n}
set data_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] ni $async_inputs} { lappend data_inputs $port }
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# Each output drives one logic_buf across the macro
set_load 0.010 [all_outputs]

# CLOCK ARRIVAL
# Port budgets count from the mean clock arrival at the registers, which is 0 before the tree.
# Every register takes the falling edge, which at_mean_arrival can't reference, so the mean is
# added by hand. With both corners in one session, each bound takes the corner that makes it stricter.
source /opt/signoff/sdc.tcl
set late_arrival [mean_clock_arrival clk slow]
set early_arrival [mean_clock_arrival clk fast]

# COMPARATOR INPUTS
# The comparators decide on the rising edge and hold the result in a latch, and the counter takes it
# on the falling edge. 1.9 ns covers the slowest decision (1.82 ns at slow_cold), and the logic gets
# the rest of the half period. The latch output can't change before the rising edge.
set_input_delay -clock clk -max [expr {1.9 + $late_arrival}] $data_inputs
set_input_delay -clock clk -min [expr {0.0 + $early_arrival}] $data_inputs

# OUTPUTS
# Launched on the falling edge, they must settle before the next rising edge, so these are half-period
# paths. 0.5 ns is left for the output buffers and the routes to the converter and the start-up circuit.
set_output_delay -clock clk -max [expr {0.5 - $early_arrival}] [all_outputs]
set_output_delay -clock clk -min [expr {0.0 - $late_arrival}] [all_outputs]

# ASYNCHRONOUS CLEAR
# en and rst_n clear every register asynchronously, and the clock stops while en is low
set_false_path -from [get_ports $async_inputs]

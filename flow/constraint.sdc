# wadi_seq at 100 MHz, between registers of its own clock and the macro's pins
current_design wadi_seq

set period 10.0
set port_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

# Propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
# The read data comes from the sense amplifiers' output inverters (0.84 and 0.42 um), which an
# inv_1 stands for. A macro pin's load is the gate width that it reaches at about 1.8 fF/um, plus
# the macro's own wire estimate of 16 fF on pchb, wen and saen. The outputs to the chip (busy,
# valid, rdata, mask, enrolled) and the macro's small pins get 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {q[*]}]
set_load 0.010 [all_outputs]
set_load 0.100 [get_ports pchb]
set_load 0.075 [get_ports wen]
set_load 0.040 [get_ports saen]

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Port delays
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max $port_delay $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_delay [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

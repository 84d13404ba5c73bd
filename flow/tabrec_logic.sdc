# ------------------------------------------------------------------------------
# tabrec_logic.sdc    Tabrec logic clocks, ports and derates
# ------------------------------------------------------------------------------

set data_inputs [get_ports {d[*] e[*]}]
set bus_inputs  [get_ports {reg_addr[*] reg_write reg_wdata[*]}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk250 -period 4 [get_ports clk250]
create_clock -name clk125 -period 8 [get_ports clk125]

# Charge the demultiplexer's whole window (clk125 within 100 ps either side of
# every other clk250 rise) to each check between the two trees
set_clock_uncertainty -from [get_clocks clk250] -to [get_clocks clk125] 0.2
set_clock_uncertainty -from [get_clocks clk125] -to [get_clocks clk250] 0.2

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# Demultiplexer words
set_input_delay  -clock clk250 -min 0.3 $data_inputs
set_input_delay  -clock clk250 -max 1.5 $data_inputs

# Register bus and control outputs
set_input_delay  -clock clk125 -min 0.2 $bus_inputs
set_input_delay  -clock clk125 -max 2.0 $bus_inputs
set_output_delay -clock clk125 -min 0.0 [all_outputs]
set_output_delay -clock clk125 -max 2.0 [all_outputs]

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

set_input_delay  -clock clk125 0.0 [get_ports {rst_n railed}]

# rst_n is an asynchronous reset, released through a synchroniser on each clock
set_false_path -from [get_ports rst_n]

# railed is an asynchronous analog flag, taken through a two-flop synchroniser
set_false_path -from [get_ports railed]

current_design rieva_ctrl

set clk_period 25000.0
set port_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set inputs [get_ports {rst_n range_req}]
set outputs [get_ports {range_sel clear ready}]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n range_req}]
set_input_delay -clock clk -max $port_delay $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $port_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.05 $outputs

# rst_n and range_req are asynchronous to clk. Each enters through its own two-flop
# synchroniser (rst_n asserts the reset at once and is released through it), so no
# path from them is timed.
set_false_path -from $inputs

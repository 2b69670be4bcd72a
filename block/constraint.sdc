# Stoicell block: one clock; HRLPFF stages capture on the falling edge, so their paths from and to
# rising-edge stages get half a period: the period leaves room for that.
current_design stoicell_chain
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr $clk_period * 0.2] -clock clk [get_ports din]
set_output_delay [expr $clk_period * 0.2] -clock clk [get_ports dout]
set_load 0.005 [get_ports dout]

# Budget probe of the flow: the controller's clock clk_lg at its fastest, 500 MHz
# (the input at 4.0 GHz divided by 8). asap7: times in ps, loads in fF.
current_design dotap_ctrl
set clk_period 2000
create_clock -name clk_lg -period $clk_period [get_ports clk_lg]
set_clock_uncertainty 20 [get_clocks clk_lg]
set inputs [delete_from_list [all_inputs] [get_ports clk_lg]]
set_input_delay [expr 0.2 * $clk_period] -clock clk_lg $inputs
set_output_delay [expr 0.2 * $clk_period] -clock clk_lg [all_outputs]
set_load 2 [all_outputs]

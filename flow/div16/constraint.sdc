# div16: 1.6 GHz input; each TSPC stage divides by two.
# The generated clocks name the input port as source: with -source on a
# stage's CK pin, OpenSTA 3.1's check_setup (floorplan step) hangs.
set clk_period 0.625
create_clock -name clk_in -period $clk_period [get_ports clk_in]
set_input_transition 0.05 [get_ports clk_in]
create_generated_clock -name clk_d2 -source [get_ports clk_in] -divide_by 2 [get_pins u_div1/Q]
create_generated_clock -name clk_d4 -source [get_ports clk_in] -divide_by 4 [get_pins u_div2/Q]
create_generated_clock -name clk_d8 -source [get_ports clk_in] -divide_by 8 [get_pins u_div3/Q]
create_generated_clock -name clk_d16 -source [get_ports clk_in] -divide_by 16 [get_pins u_div4/Q]
set_load 0.005 [get_ports {clk_div2 clk_div16}]
# No clock tree is built (every clock net has one sink; CTS skips them), so the
# clocks are propagated from the start: real slews and the stage delays count.
# (With ideal clocks no pin has a slew check and ORFS's report_metrics fails with
# "domain error" on the Inf/limit ratio.)
set_propagated_clock [all_clocks]

# div16 (and all_cells) timing constraints.  WRITTEN BY flow/div16/spec.py FROM flow/div16/spec.csv:
# do not edit; change spec.csv, run `python flow/div16/spec.py sdc` (`check` compares).
# Per-corner derates are in derate_<corner>.sdc (sta.tcl reads the one of each corner).
# 4 GHz input; each stage divides by two.
# The generated clocks name the input port as source: with -source on a
# stage's CK pin, OpenSTA 3.1's check_setup (floorplan step) hangs.
set clk_period 0.25
create_clock -name clk_in -period $clk_period [get_ports clk_in]
set_input_transition 0.04 [get_ports clk_in]
set_input_transition 0.05 [get_ports reset_b]
# clk_d16: the 250 MHz deserialiser clock
create_generated_clock -name clk_d2 -source [get_ports clk_in] -divide_by 2 [get_pins u_tspc1/Q]
create_generated_clock -name clk_d4 -source [get_ports clk_in] -divide_by 4 [get_pins u_tspc2/Q]
create_generated_clock -name clk_d8 -source [get_ports clk_in] -divide_by 8 [get_pins u_msr3/Q]
create_generated_clock -name clk_d16 -source [get_ports clk_in] -divide_by 16 [get_pins u_msr4/Q]
# clock uncertainty (jitter), on every clock
set_clock_uncertainty -setup 0.01 [all_clocks]
set_clock_uncertainty -hold 0.005 [all_clocks]
# design rules
set_max_transition 0.075 [current_design]
set_max_capacitance 0.1 [current_design]
# the loads the outputs drive
set_load 0.05 [get_ports clk_div2]
set_load 0.07 [get_ports clk_div16]
# No input_delay clk_in, output_delay clk_div2, output_delay clk_div16, output_delay y_aux, output_delay tie_hi, output_delay tie_lo: the ports carry clocks or constants, not data (spec.csv says why; a block without one of these ports has nothing there to constrain).
# reset_b: input delay relative to clk_d2 (spec.csv says why)
set_input_delay -max 0.5 -clock clk_d2 [get_ports reset_b]
set_input_delay -min 0.4 -clock clk_d2 [get_ports reset_b]
# No clock tree is built (every clock net has one sink; CTS skips them), so the
# clocks are propagated from the start: real slews and the stage delays count.
# (With ideal clocks no pin has a slew check and ORFS's report_metrics fails with
# "domain error" on the Inf/limit ratio.)
set_propagated_clock [all_clocks]

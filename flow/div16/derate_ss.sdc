# div16 (and all_cells) derates at corner ss.  WRITTEN BY flow/div16/spec.py FROM flow/div16/spec.csv:
# do not edit.  sta.tcl reads it after the SDC of the flow, for this corner only.
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

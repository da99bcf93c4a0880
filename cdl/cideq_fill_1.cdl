* cideq_fill_1 -- rails and wells only; no devices
.SUBCKT cideq_fill_1 VDD VSS
.ENDS cideq_fill_1

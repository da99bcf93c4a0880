* cideq_tap -- well and substrate ties only; no devices
.SUBCKT cideq_tap VDD VSS
.ENDS cideq_tap

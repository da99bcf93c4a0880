* cideq_buf_1 -- schematic written from the circuit design, independently of the layout (not extracted from it)
* Non-inverting buffer: two minimum inverters.
.SUBCKT cideq_buf_1 A Y VDD VSS
* stage 1
MN0 X A VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP0 X A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* stage 2
MN1 Y X VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP1 Y X VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS cideq_buf_1

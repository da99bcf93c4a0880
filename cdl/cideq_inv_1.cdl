* cideq_inv_1 -- schematic written from the circuit design, independently of the layout (not extracted from it)
.SUBCKT cideq_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS cideq_inv_1

* cideq_tiehi -- schematic written from the circuit design, independently of the layout (not extracted from it)
* Tie-high: a diode-connected NMOS holds n1 low; the PMOS it gates drives HI to VDD.
.SUBCKT cideq_tiehi HI VDD VSS
MN0 n1 n1 VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP0 HI n1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS cideq_tiehi

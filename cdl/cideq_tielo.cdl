* cideq_tielo -- schematic written from the circuit design, independently of the layout (not extracted from it)
* Tie-low: a diode-connected PMOS holds n2 high; the NMOS it gates drives LO to VSS.
.SUBCKT cideq_tielo LO VDD VSS
MP0 n2 n2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN0 LO n2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u
.ENDS cideq_tielo

* cideq_tspc_div2 -- schematic written from the circuit design, independently of the layout (not extracted from it)
* Yuan-Svensson TSPC flip-flop with D = QB, plus a static output inverter.
.SUBCKT cideq_tspc_div2 CK Q VDD VSS
* stage 1: p-latch, A = not QB while CK is low
MP1 n1 QB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP2 A CK n1 VDD sg13_lv_pmos w=1.00u l=0.13u
MN1 A QB VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* stage 2: precharged while CK is low, B = not A after the rising edge
MP3 B CK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN3 B CK n2 VSS sg13_lv_nmos w=0.70u l=0.13u
MN2 n2 A VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* stage 3: n-latch, QB = not B while CK is high
MP4 QB B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN4 QB CK n3 VSS sg13_lv_nmos w=0.70u l=0.13u
MN5 n3 B VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* output inverter
MP5 Q QB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN6 Q QB VSS VSS sg13_lv_nmos w=0.70u l=0.13u
.ENDS cideq_tspc_div2

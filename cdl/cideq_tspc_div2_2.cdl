* cideq_tspc_div2_2 -- schematic written from the circuit design, independently of the layout (not extracted from it)
* TSPC divide-by-2 (D = QB) with a wider stage-3 pull-up and output inverter,
* a Q-gated keeper on QB and a gate-grounded leaker on A.  Fingers of one device are written as one
* M line with the summed width (the kit LVS combines parallel fingers).
.SUBCKT cideq_tspc_div2_2 CK Q VDD VSS
* stage 1: p-latch, A = not QB while CK is low
MP1 n1 QB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP2 A CK n1 VDD sg13_lv_pmos w=1.00u l=0.13u
MN1 A QB VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* leaker: its off-current holds a floating-low A low (gate on VSS)
MNL A VSS VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* stage 2: precharged while CK is low, B = not A after the rising edge
MP3 B CK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN3 B CK n2 VSS sg13_lv_nmos w=0.70u l=0.13u
MN2 n2 A VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* stage 3: n-latch, QB = not B while CK is high (MP4: two fingers)
MP4 QB B VDD VDD sg13_lv_pmos w=2.00u l=0.13u
MN4 QB CK n3 VSS sg13_lv_nmos w=0.70u l=0.13u
MN5 n3 B VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* keeper: holds QB low while CK is low (Q high, B precharged)
MK1 QB Q n3 VSS sg13_lv_nmos w=0.70u l=0.13u
* output inverter (two fingers each)
MP5 Q QB VDD VDD sg13_lv_pmos w=2.00u l=0.13u
MN6 Q QB VSS VSS sg13_lv_nmos w=1.40u l=0.13u
.ENDS cideq_tspc_div2_2

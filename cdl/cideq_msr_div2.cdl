* cideq_msr_div2 -- schematic written from the circuit design, independently of the layout (not extracted from it)
* Static master-slave divide-by-2 with asynchronous active-low reset (Q = 0 while RESET_B is low).
* Local two-phase clock (ckb = !CK, ckp = !ckb); master: clocked-inverter input a = !sd (transparent
* while CK is low), NAND mb = !(a & RESET_B), keeper f = !mb fed back through a transmission gate
* while CK is high; slave: transmission gate c = mb (transparent while CK is high), sd = !c, keeper
* e = !(sd & RESET_B) fed back through a transmission gate while CK is low; Q = !c.
* Keeper devices (MN4 MP4 MN5 MP5 MN8 MP8 MN9 MP9 MN10 MP10) are 0.30u wide (Cnt.a + 2 Cnt.c).
.SUBCKT cideq_msr_div2 CK RESET_B Q VDD VSS
* clock buffer
MN0 ckb CK VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP0 ckb CK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN0B ckp ckb VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP0B ckp ckb VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* master input: clocked inverter a = !sd while CK is low
MN1A n0 sd VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MN1 a ckb n0 VSS sg13_lv_nmos w=0.70u l=0.13u
MP1A p0 sd VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP1 a ckp p0 VDD sg13_lv_pmos w=1.00u l=0.13u
* master NAND mb = !(a & RESET_B)
MN2 mb a n1 VSS sg13_lv_nmos w=0.70u l=0.13u
MN3 n1 RESET_B VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP2 mb a VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP3 mb RESET_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* master keeper f = !mb, back to a while CK is high
MN4 f mb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP4 f mb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN5 f ckp a VSS sg13_lv_nmos w=0.30u l=0.13u
MP5 f ckb a VDD sg13_lv_pmos w=0.30u l=0.13u
* slave input: transmission gate c = mb while CK is high
MN6 mb ckp c VSS sg13_lv_nmos w=0.70u l=0.13u
MP6 mb ckb c VDD sg13_lv_pmos w=1.00u l=0.13u
* slave inverter sd = !c
MN7 sd c VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP7 sd c VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* slave keeper e = !(sd & RESET_B), back to c while CK is low
MN8 e sd n2 VSS sg13_lv_nmos w=0.30u l=0.13u
MN9 n2 RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP8 e sd VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP9 e RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN10 e ckb c VSS sg13_lv_nmos w=0.30u l=0.13u
MP10 e ckp c VDD sg13_lv_pmos w=0.30u l=0.13u
* output Q = !c
MN12 Q c VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP12 Q c VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS cideq_msr_div2

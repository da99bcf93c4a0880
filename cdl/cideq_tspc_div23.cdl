* cideq_tspc_div23 -- schematic written from the circuit design, independently of the layout (not extracted from it)
* TSPC 2/3 dual-modulus prescaler: MC high divides CK by 3, MC low by 2.  Two Yuan-Svensson TSPC
* flip-flops on the rising CK edge; the modulus logic sits in their first (p-latch) stages:
* flip-flop 1 latches A1 = NAND(S1, S2), flip-flop 2 latches A2 = NAND(QI, MC).  S1, S2 are the
* flip-flops' third-stage nodes (S1 = !Q after each edge), QI = !S1 feeds flip-flop 2 and the
* output buffer QM -> Q.  Fingers of one device are written as one M line with the summed width
* (the kit LVS combines parallel fingers).
.SUBCKT cideq_tspc_div23 CK MC Q VDD VSS
* flip-flop 1, stage 1: p-latch, A1 = NAND(S1, S2) while CK is low
MN1 A1 S1 x1 VSS sg13_lv_nmos w=0.70u l=0.13u
MN1B x1 S2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP1 n1 S1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP1B n1 S2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP2 A1 CK n1 VDD sg13_lv_pmos w=1.00u l=0.13u
* flip-flop 1, stage 2: precharged while CK is low, B1 = not A1 after the rising edge
MP3 B1 CK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN3 B1 CK n2 VSS sg13_lv_nmos w=0.70u l=0.13u
MN2 n2 A1 VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* flip-flop 1, stage 3: n-latch, S1 = not B1 while CK is high
MP4 S1 B1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN4 S1 CK n3 VSS sg13_lv_nmos w=0.70u l=0.13u
MN5 n3 B1 VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* QI = not S1: flip-flop 2's input and the output buffer's
MN6 QI S1 VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP6 QI S1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* flip-flop 2, stage 1: p-latch, A2 = NAND(QI, MC) while CK is low
MN7 A2 QI x2 VSS sg13_lv_nmos w=0.70u l=0.13u
MN7B x2 MC VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP7 n4 QI VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP7B n4 MC VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP8 A2 CK n4 VDD sg13_lv_pmos w=1.00u l=0.13u
* flip-flop 2, stage 2
MP9 B2 CK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN9 B2 CK n5 VSS sg13_lv_nmos w=0.70u l=0.13u
MN8 n5 A2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* flip-flop 2, stage 3
MP10 S2 B2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN10 S2 CK n6 VSS sg13_lv_nmos w=0.70u l=0.13u
MN11 n6 B2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* output buffer: QM = not QI, Q = not QM (two fingers each)
MN12 QM QI VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP12 QM QI VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN13 Q QM VSS VSS sg13_lv_nmos w=1.40u l=0.13u
MP13 Q QM VDD VDD sg13_lv_pmos w=2.00u l=0.13u
.ENDS cideq_tspc_div23

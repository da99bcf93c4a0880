* cideq_buf_16 -- schematic written from the circuit design, independently of the layout (not extracted from it)
* Non-inverting clock buffer, the block's output driver.  Fingers of one device are written as
* one M line with the summed width (the kit LVS combines parallel fingers).
.SUBCKT cideq_buf_16 A Y VDD VSS
* stage 1 (four fingers each)
MN0 X A VSS VSS sg13_lv_nmos w=2.80u l=0.13u
MP0 X A VDD VDD sg13_lv_pmos w=4.00u l=0.13u
* stage 2, output (sixteen fingers each)
MN1 Y X VSS VSS sg13_lv_nmos w=11.20u l=0.13u
MP1 Y X VDD VDD sg13_lv_pmos w=16.00u l=0.13u
.ENDS cideq_buf_16

# Power grid for a small cideq block (the kit pdn.tcl wants a core > ~36 um for
# its TopMetal ring): Metal1 follow-pins on the cell rails (0.32 wide, as drawn),
# Metal4 vertical straps tied to them, and the block's VDD/VSS pins on Metal4.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.32} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.84} -pitch $::env(CIDEQ_STRAP_PITCH) \
  -offset $::env(CIDEQ_STRAP_OFFSET) -spacing {1.08} -extend_to_boundary
# The via stack from the Metal1 rails to the Metal4 straps: one cut per layer, with the
# narrow Metal2/Metal3 landings of the tech LEF's _s vias (0.72 x 0.20, Mn.d 0.144 um2 met)
# instead of the generated 1 x 2 arrays, whose Metal2 landing is 0.29 tall.  A cell may
# run Metal2 at 0.325 um from its rail's centre line (cideq_msr_div2 did, below its VDD
# rail, before its ring of issue 18): the array's landing came 0.18 um from it (Mn.b 0.21, kit DRC M2.b, seen on the
# routed block); these landings reach 0.105 um from the centre line, 0.22 um from it.
add_pdn_connect -grid {grid} -layers {Metal1 Metal4} -fixed_vias {Via1_XX_s Via2_XX_s Via3_XX}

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
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}

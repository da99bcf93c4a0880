# Keep the block's structural netlist as it is.  Signal nets are marked dont_touch
# before the supplies exist; the supplies are connected before the instances are
# marked (later global connections skip dont_touch instances).  Then
# floorplan/place/CTS/route repairs insert no buffers and resize nothing.
set_dont_touch [get_nets *]
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]

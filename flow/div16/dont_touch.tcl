# Keep the hand-written netlist as it is: connect the supplies first (dont_touch
# instances are skipped by later global connections), then mark every instance
# and signal net dont_touch, so floorplan/place/CTS/route repairs insert no
# buffers and resize nothing.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]

# Every instance and signal net of the hand-written netlist is dont_touch, so
# floorplan/place/CTS/route repairs insert no buffers and resize nothing.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]

# ORFS design config for a block of cideq cells (div16 unless CIDEQ_DESIGN says
# otherwise).  Used by run.sh, which sets CIDEQ_FLOW_DIR (this folder), CIDEQ_PLATFORM
# (the platform copy made at run time under build/run/flow/<design>/platform, holding
# cideq/ with our LEF, Liberty, GDS, CDL), CIDEQ_DESIGN (the top module) and
# CIDEQ_NETLIST (its netlist).
export CIDEQ_DESIGN    ?= div16
export CIDEQ_NETLIST   ?= $(CIDEQ_FLOW_DIR)/div16.v
export DESIGN_NAME     = $(CIDEQ_DESIGN)
export DESIGN_NICKNAME = $(CIDEQ_DESIGN)
export PLATFORM        = ihp-sg13g2
export PLATFORM_DIR    = $(CIDEQ_PLATFORM)

# The block's structural netlist (CIDEQ_NETLIST), read as is: no synthesis, no remapping.
export VERILOG_FILES       = $(CIDEQ_NETLIST)
export SYNTH_NETLIST_FILES = $(CIDEQ_NETLIST)
export SDC_FILE            = $(CIDEQ_FLOW_DIR)/constraint.sdc

# Our cells, beside the kit's (the kit LEF/Liberty stay loaded; run.sh fails if
# any kit cell ends up in the final netlist).  Place and route time at TYP; the
# three corner libraries are the STA corners' (spec.csv; spec.py check compares).
export ADDITIONAL_LEFS      = $(CIDEQ_PLATFORM)/cideq/cideq_tall.lef
export ADDITIONAL_TYP_LIBS  = $(CIDEQ_PLATFORM)/cideq/cideq_tall_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(CIDEQ_PLATFORM)/cideq/cideq_tall_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(CIDEQ_PLATFORM)/cideq/cideq_tall_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       = $(CIDEQ_PLATFORM)/cideq/cideq_lib.gds

# STA corners of the routed block (run.sh: rcx.tcl, sta.tcl), as spec.csv pairs them:
# corner -> our Liberty (the ORFS variable above) -> OpenRCX rules of its RC corner.
# The rules are LibreLane's min/nom/max decks in the kit; the platform's own
# rcx_patterns.rules (-> IHP_rcx_patterns.rules) is a single typical deck.
export CIDEQ_RCX_DIR      = $(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx
export CIDEQ_STA_CORNERS  = ss tt ff
export CIDEQ_LIBS_ss      = $(ADDITIONAL_SLOW_LIBS)
export CIDEQ_LIBS_tt      = $(ADDITIONAL_TYP_LIBS)
export CIDEQ_LIBS_ff      = $(ADDITIONAL_FAST_LIBS)
export CIDEQ_RCX_RULES_ss = $(CIDEQ_RCX_DIR)/ihp-sg13g2.max.magic.rules
export CIDEQ_RCX_RULES_tt = $(CIDEQ_RCX_DIR)/ihp-sg13g2.nom.magic.rules
export CIDEQ_RCX_RULES_ff = $(CIDEQ_RCX_DIR)/ihp-sg13g2.min.magic.rules
# ORFS's own final report (one corner, the TYP Liberty) extracts with the tt rules
# (the platform sets RCX_RULES with plain `=`, hence override).
override export RCX_RULES = $(CIDEQ_RCX_RULES_tt)

# Our site, tracks, taps, fill and power grid.
override export PLACE_SITE = CideqTallSite
override export FILL_CELLS = cideq_fill_1

# Every cell the flow may name is ours (the platform sets these to kit cells with a plain
# `=`, hence override): the tie cells repair_tie_fanout (floorplan) places and keeps, the
# buffer and ABC driver of synthesis (not run: the netlist is read as is), and the CDL of
# ORFS's own netlist export.  The kit's are 3.78 um tall and have no place on our rows.
override export TIEHI_CELL_AND_PORT    = cideq_tiehi HI
override export TIELO_CELL_AND_PORT    = cideq_tielo LO
override export MIN_BUF_CELL_AND_PORTS = cideq_buf_1 A Y
override export ABC_DRIVER_CELL        = cideq_buf_4
override export CDL_FILE               = $(CIDEQ_PLATFORM)/cideq/cideq_cells.cdl
export MAKE_TRACKS = $(CIDEQ_FLOW_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(CIDEQ_FLOW_DIR)/tapcell.tcl
export PDN_TCL     = $(CIDEQ_FLOW_DIR)/pdn.tcl
export CIDEQ_TAP_DISTANCE ?= 30   # run.sh sets 2 x tall.tap_distance (rules/rules.csv)
export CIDEQ_STRAP_PITCH  ?= 9.6
export CIDEQ_STRAP_OFFSET ?= 1.92

# Keep every instance and net as drawn: no buffers, no resizing, no clock tree.
export PRE_FLOORPLAN_TCL = $(CIDEQ_FLOW_DIR)/dont_touch.tcl
export SKIP_CTS_REPAIR_TIMING = 1
# CTS builds a tree only for the block input's net (one sink, so none is built): the
# divided clocks' nets reach a CK and an output buffer, and a tree there would cut
# into the structural netlist (dont_touch instances).
export CTS_ARGS = -clk_nets ck0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export DONT_BUFFER_PORTS = 1
export TNS_END_PERCENT = 0

# Floorplan: die at 0 0; core origin on the 0.48 x 0.42 grid, rows of 5.04.
# CIDEQ_ROWS rows of CIDEQ_CORE_W um (set by run.sh from the cell widths).
export DIE_AREA  = 0 0 $(CIDEQ_DIE_W) $(CIDEQ_DIE_H)
export CORE_AREA = $(CIDEQ_CORE_X) $(CIDEQ_CORE_Y) $(CIDEQ_CORE_X2) $(CIDEQ_CORE_Y2)
export PLACE_DENSITY = 0.60

# Pins of the block on Metal2 (vertical) / Metal3 (horizontal); route Metal2..Metal5.
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export USE_FILL = 0

# div16 STA at one corner of the spec (spec.csv) on the routed block.  Run by
# run.sh through ORFS (`make run RUN_SCRIPT=sta.tcl`: config.mk is in the
# environment), once per corner, after rcx.tcl has written the corner's SPEF.
# CIDEQ_STA_CORNER names the corner; CIDEQ_LIBS_<corner> (config.mk) are its
# Liberty files; CIDEQ_STA_DIR holds <corner>.spef and gets the reports.
#
# One corner per run, not define_corners with all three: OpenSTA 3.1 takes the
# clock pins' min_period from the first library read, for every corner (seen:
# the ss value reported at tt and ff; read tt first and ss passed with tt's
# value), while delays, slews and capacitance limits do follow the corner.  Its
# multi-mode scenes (per-mode derates) lost set_load and ignored set_mode here.
#
# A clock divider has no data paths: no setup or hold check exists.  Its checks
# are the msr stages' RESET_B recovery and removal against their CK (reset_b's
# input delay relative to clk_d2, spec.csv; endpoints.rpt, paths.rpt), the clock
# pins' min_period (Liberty), min pulse width (the TSPC stages' Liberty tables applied
# through set_min_pulse_width, below; the msr stages' own tables, which OpenSTA applies
# since the cell has recovery/removal arcs), max slew and max/min capacitance (design and
# Liberty limits), and the generated clocks' periods (clocks.rpt).
#
# Writes under CIDEQ_STA_DIR/<corner>/: inputs.csv (corner, Liberty files, SPEF
# read), used.sdc (write_sdc of what STA held: the flow's final SDC plus the
# corner's derate_<corner>.sdc), paths.rpt, endpoints.rpt, check_<kind>.rpt (every pin: limit,
# value, slack), clocks.rpt, latency.rpt, parasitics.rpt, pins.csv (pin -> net)
# and, last, done.
set c $::env(CIDEQ_STA_CORNER)
set dir $::env(CIDEQ_STA_DIR)/$c
file delete -force $dir
file mkdir $dir

foreach lib $::env(CIDEQ_LIBS_$c) {
  if { ![file exists $lib] } {
    puts "sta: corner $c: no Liberty $lib"
    exit 1
  }
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_sdc $::env(CIDEQ_FLOW_DIR)/derate_$c.sdc
set spef $::env(CIDEQ_STA_DIR)/$c.spef
read_spef $spef
# Pulse widths: OpenSTA 3.1 ignores a divider's Liberty min_pulse_width when the cell
# has no setup/hold/recovery/removal arc (the TSPC stages), so the corner's tables
# (mpw_<corner>.tcl, written by run.sh with `python -m cideq.liberty.check mpw-tcl`)
# put set_min_pulse_width on those CK pins at the slew found there (propagated clocks,
# SPEF read).  cideq_msr_div2 (recovery/removal on RESET_B) keeps its own table;
# check.py fails the run when a divider's CK has no pulse-width check at all.
source $::env(CIDEQ_STA_DIR)/mpw_$c.tcl
puts "sta: corner $c: min_pulse_width on [cideq_apply_mpw] clock pin(s)"
set fh [open $dir/inputs.csv w]
puts $fh "corner,liberty,spef"
puts $fh "$c,[join $::env(CIDEQ_LIBS_$c) { }],$spef"
close $fh

set fh [open $dir/pins.csv w]
puts $fh "pin,net"
foreach pin [get_pins *] {
  set net [get_nets -quiet -of_objects $pin]
  if { $net != "" } { puts $fh "[get_full_name $pin],[get_full_name $net]" }
}
foreach port [get_ports *] { puts $fh "[get_full_name $port],[get_full_name $port]" }
close $fh

write_sdc -no_timestamp $dir/used.sdc
# every endpoint: full paths for the reader, one line per endpoint for check.py (the
# dividers' RESET_B recovery/removal checks, group "asynchronous"; setup/hold if any)
report_checks -path_delay min_max -group_path_count 100000 -endpoint_path_count 1 -digits 4 > $dir/paths.rpt
report_checks -path_delay min_max -group_path_count 100000 -endpoint_path_count 1 -digits 4 \
  -format end > $dir/endpoints.rpt
foreach kind {max_slew max_capacitance min_capacitance min_pulse_width min_period} {
  report_check_types -$kind -max_count 100000 -digits 4 > $dir/check_$kind.rpt
}
report_clock_properties > $dir/clocks.rpt
report_clock_latency -digits 4 > $dir/latency.rpt
report_parasitic_annotation -report_unannotated > $dir/parasitics.rpt
close [open $dir/done w]
puts "sta: corner $c done"

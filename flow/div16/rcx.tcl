# div16 parasitics at one STA corner: OpenRCX on the routed block (6_final.odb)
# with the corner's rules file, written as a SPEF.  Run by run.sh through ORFS
# (`make run RUN_SCRIPT=rcx.tcl`, so config.mk is in the environment), once per
# corner: CIDEQ_RCX_CORNER names it, CIDEQ_RCX_RULES_<corner> (config.mk) gives the
# rules, CIDEQ_STA_DIR the output folder.  Prints "rcx: corner C wrote F" last;
# run.sh and spec.py read that line and OpenRCX's own "Reading extraction model
# file" line.
set corner $::env(CIDEQ_RCX_CORNER)
set rules $::env(CIDEQ_RCX_RULES_$corner)
set spef $::env(CIDEQ_STA_DIR)/$corner.spef
if { ![file exists $rules] } {
  puts "rcx: corner $corner: no rules file $rules"
  exit 1
}
file delete -force $spef
read_db $::env(RESULTS_DIR)/6_final.odb
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $rules
write_spef $spef
puts "rcx: corner $corner wrote $spef"

#------------------------------------------------------------------------------
# timing.tcl   routed timing of the trim logic at one corner
#------------------------------------------------------------------------------
foreach name {FLOW_ODB FLOW_LIBERTY FLOW_SDC FLOW_RC FLOW_RCX FLOW_SPEF FLOW_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

# design and one corner
read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
source   $::env(FLOW_RC)

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef  $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# annotation and worst paths
set report $::env(FLOW_REPORT)
sta::redirect_file_begin $report
report_parasitic_annotation -report_unannotated
sta::redirect_file_end
report_checks -path_delay max -group_path_count 5 -digits 4 >> $report
report_checks -path_delay min -group_path_count 5 -digits 4 >> $report

#------------------------------------------------------------------------------
# flow.tcl   trim logic through OpenROAD, routed slack and violations
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches lib flow.tcl]

set config  flow/config.mk
set work    build/flow
set cores   2
set corners {slow fast}

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
  fail "FLOW_HOME is not set"
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set run [file normalize $::env(SIGNOFF_DIR)]
} else {
  set run [file normalize [file join $work run]]
}
file mkdir $run

# Yosys's abc hangs with a long TMPDIR where TERM is unset or dumb.
set ::env(TMPDIR) /tmp
set make [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores]

# flow settings
if {[catch {exec {*}$make print-PLATFORM_DIR print-RESULTS_DIR print-LOG_DIR print-REPORTS_DIR \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RCX_RULES 2>@1} text]} {
  fail "flow settings unreadable: $text"
}
if {[catch {flow::make_variables $text {PLATFORM_DIR RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES}} settings]} {
  fail $settings
}
set results [dict get $settings RESULTS_DIR]
set logs    [dict get $settings LOG_DIR]
set reports [dict get $settings REPORTS_DIR]

# synthesis to detailed routing, from scratch
# The flow tracks no change of its settings, so every run starts clean.
foreach folder {logs objects reports results} {
  file delete -force [file join $work $folder]
}
if {[catch {exec {*}$make route > [file join $run flow.log] 2>@1} message]} {
  fail "flow failed, see [file join $run flow.log]: $message"
}
set routed [file join $results 5_route.odb]
if {![file exists $routed]} {
  fail "routed database missing: $routed"
}

# routing violations
if {[catch {
  flow::route_violations [flow::slurp [file join $logs 5_2_route.json]] \
    [flow::slurp [file join $reports 5_route_drc.rpt]]
} violations]} {
  fail $violations
}
puts "route_violations = $violations"

# slack at each corner, one corner loaded at a time
set ::env(FLOW_ODB) [file normalize $routed]
set ::env(FLOW_SDC) [file normalize flow/cloq_trim.sdc]
set ::env(FLOW_RC)  [file join [dict get $settings PLATFORM_DIR] setRC.tcl]
set ::env(FLOW_RCX) [dict get $settings RCX_RULES]
foreach corner $corners {
  set ::env(FLOW_LIBERTY) [dict get $settings [string toupper $corner]_LIB_FILES]
  set ::env(FLOW_SPEF)    [file join $run $corner.spef]
  set ::env(FLOW_REPORT)  [file join $run timing_$corner.rpt]
  file delete -force $::env(FLOW_REPORT)
  set log [file join $run timing_$corner.log]
  if {[catch {exec openroad -exit -no_init -threads 1 flow/timing.tcl > $log 2>@1} message]} {
    fail "timing at $corner failed, see $log: $message"
  }
  if {[catch {
    set report [flow::slurp $::env(FLOW_REPORT)]
    set bare [flow::unannotated $report]
    if {[llength $bare] > 0} {
      error "drivers without parasitics: $bare"
    }
    list [flow::worst_slack $report max] [flow::worst_slack $report min]
  } slacks]} {
    fail "timing at $corner: $slacks"
  }
  puts "setup_slack_${corner}_ns = [lindex $slacks 0]"
  puts "hold_slack_${corner}_ns = [lindex $slacks 1]"
}

#------------------------------------------------------------------------------
# flow.test   figures read from the flow's reports
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib flow.tcl]

set cases  [file join $root tests cases]
set timing [flow::slurp [file join $cases flow_timing.rpt]]
set drc    [flow::slurp [file join $cases flow_route_drc.rpt]]
set route  [flow::slurp [file join $cases flow_route.json]]

# The case holds the annotation of two clock-tree dummy loads, a recovery
# path of 68.6874 ns ahead of a setup path of 67.4468 ns, then hold paths of
# 0.2729 and 0.2920 ns.
proc paths_of {text} {
  set starts [regexp -all -indices -inline -line {^Startpoint:} $text]
  set paths {}
  for {set i 0} {$i < [llength $starts]} {incr i} {
    set next [lindex $starts [expr {$i + 1}] 0]
    set last [expr {$next eq "" ? "end" : $next - 1}]
    lappend paths [string range $text [lindex $starts $i 0] $last]
  }
  return $paths
}
set paths [paths_of $timing]

proc with_slack {path slack} {
  set verdict [expr {$slack < 0 ? "VIOLATED" : "MET"}]
  regsub -line {^(\s*)\S+\s+slack \((MET|VIOLATED)\)} $path "\\1$slack   slack ($verdict)" path
  return $path
}

# known answers
test timing-known {worst setup and hold of the case, in ns} -body {
  list [flow::worst_slack $timing max] [flow::worst_slack $timing min]
} -result {67.4468 0.2729}
test timing-paths {every path with its type and slack} -body {
  flow::path_slacks $timing
} -result {{max 68.6874} {max 67.4468} {min 0.2729} {min 0.2920}}
test timing-violated {a violated hold keeps its sign} -body {
  set text [join [list [lindex $paths 1] [with_slack [lindex $paths 2] -0.0312] [lindex $paths 3]] ""]
  list [flow::worst_slack $text max] [flow::worst_slack $text min]
} -result {67.4468 -0.0312}

# worst of unequal values
test timing-worst-order {the worst is found in either order} -body {
  set low  [with_slack [lindex $paths 2] 0.1157]
  set high [with_slack [lindex $paths 3] 0.3105]
  list [flow::worst_slack "$low$high" min] [flow::worst_slack "$high$low" min]
} -result {0.1157 0.1157}
test timing-worst-setup-order {setup paths in either order} -body {
  set first  [lindex $paths 0]
  set second [lindex $paths 1]
  list [flow::worst_slack "$first$second" max] [flow::worst_slack "$second$first" max]
} -result {67.4468 67.4468}
test timing-worst-negative {a negative slack is worse than a smaller positive one} -body {
  set text [with_slack [lindex $paths 2] -1.5][with_slack [lindex $paths 3] 0.2]
  flow::worst_slack $text min
} -result -1.5

# missing or garbled reports
test timing-missing {a report that was not written fails} -body {
  flow::slurp [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {report missing*}
test timing-empty {a report with no paths fails} -body {
  flow::worst_slack "No paths found.\n" max
} -returnCodes error -result {timing report has no paths}
test timing-blank {a blank report fails} -body {
  flow::worst_slack "" min
} -returnCodes error -result {timing report has no paths}
test timing-no-hold {a report without hold paths gives no hold slack} -body {
  flow::worst_slack [join [lrange $paths 0 1] ""] min
} -returnCodes error -result {timing report has no min paths}
test timing-cut {a path cut before its slack fails} -body {
  set cut [string range [lindex $paths 3] 0 [string first "data required time" [lindex $paths 3]]]
  flow::worst_slack "[lindex $paths 2]$cut" min
} -returnCodes error -match glob -result {timing path 2 has no single type and slack}
test timing-garbled {a slack that is no number fails} -body {
  flow::worst_slack [string map {0.2729 nan} $timing] min
} -returnCodes error -match glob -result {timing path 3 has a slack that is no number*}
test timing-verdict {a verdict against the sign of the slack fails} -body {
  flow::worst_slack [string map {{0.2729   slack (MET)} {0.2729   slack (VIOLATED)}} $timing] min
} -returnCodes error -match glob -result {timing path 3 reads 0.2729 but VIOLATED}
test timing-type {an unknown path type fails} -body {
  flow::worst_slack $timing setup
} -returnCodes error -result {unknown path type: setup}

# parasitics
test annotation-clock-loads {the clock tree's dummy loads are no missing parasitics} -body {
  flow::unannotated $timing
} -result {}
test annotation-missing-net {a driver without parasitics is named} -body {
  flow::unannotated [string map {{Found 0 partially unannotated drivers.} "Found 1 partially unannotated drivers.\n _214_/Y"} $timing]
} -result {_214_/Y}
test annotation-absent {a report without the annotation section fails} -body {
  flow::unannotated [join $paths ""]
} -returnCodes error -result {timing report has no parasitic annotation}
test annotation-count {a count that the names do not bear out fails} -body {
  flow::unannotated [string map {{Found 2 unannotated} {Found 3 unannotated}} $timing]
} -returnCodes error -result {timing report counts 3 unannotated drivers but names 2}

# routing violations
test route-known {the count agrees with the report's entries} -body {
  flow::route_violations $route $drc
} -result 3
test route-clean {no violations and an empty report} -body {
  flow::route_violations [string map {{"detailedroute__route__drc_errors": 3} {"detailedroute__route__drc_errors": 0}} $route] ""
} -result 0
test route-disagree {a count that the report does not bear out fails} -body {
  flow::route_violations $route ""
} -returnCodes error -result {route metrics give 3 violations but the report lists 0}
test route-no-count {metrics without the final count fail} -body {
  flow::route_violations [string map {{"detailedroute__route__drc_errors": 3,} {}} $route] $drc
} -returnCodes error -result {route metrics lack detailedroute__route__drc_errors}
test route-garbled {metrics that are no JSON fail} -body {
  flow::route_violations [string range $route 0 80] $drc
} -returnCodes error -match glob -result {route metrics unreadable*}
test route-not-count {a count that is no whole number fails} -body {
  flow::route_violations [string map {{"detailedroute__route__drc_errors": 3} {"detailedroute__route__drc_errors": 2.5}} $route] $drc
} -returnCodes error -result {route metrics give no count of violations: 2.5}

# flow settings
test settings-known {values of the print targets} -body {
  set values [flow::make_variables "SLOW_LIB_FILES: /kit/slow.lib\nRCX_RULES: /kit/rcx.rules\nmake: done\n" {SLOW_LIB_FILES RCX_RULES}]
  list [dict get $values SLOW_LIB_FILES] [dict get $values RCX_RULES]
} -result {/kit/slow.lib /kit/rcx.rules}
test settings-missing {a variable that the flow leaves empty fails} -body {
  flow::make_variables "SLOW_LIB_FILES: \nRCX_RULES: /kit/rcx.rules\n" {SLOW_LIB_FILES RCX_RULES}
} -returnCodes error -result {flow variable not set: SLOW_LIB_FILES}

cleanupTests

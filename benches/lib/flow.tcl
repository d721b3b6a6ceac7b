#------------------------------------------------------------------------------
# flow.tcl   figures from the OpenROAD flow's reports
#------------------------------------------------------------------------------
package require Tcl 8.6
package require json

namespace eval flow {}

proc flow::slurp {path} {
  if {![file readable $path]} {
    error "report missing: $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# make variables
# Lines "NAME: value" from the flow's print-NAME targets.
proc flow::make_variables {text names} {
  set values [dict create]
  foreach line [split $text \n] {
    if {[regexp {^([A-Z_][A-Z0-9_]*): (.*)$} $line -> name value]} {
      dict set values $name [string trim $value]
    }
  }
  foreach name $names {
    if {![dict exists $values $name] || [dict get $values $name] eq ""} {
      error "flow variable not set: $name"
    }
  }
  return $values
}

# timing paths
# Each path of report_checks as a pair of its type (max or min) and its
# slack in ns. A path without exactly one type and one slack line, or whose
# MET or VIOLATED disagrees with the sign of its slack, fails the report.
proc flow::path_slacks {text} {
  if {[regexp {No paths found} $text]} {
    error "timing report has no paths"
  }
  set paths {}
  set starts [regexp -all -indices -inline -line {^Startpoint:} $text]
  if {[llength $starts] == 0} {
    error "timing report has no paths"
  }
  for {set i 0} {$i < [llength $starts]} {incr i} {
    set first [lindex $starts $i 0]
    if {$i + 1 < [llength $starts]} {
      set last [expr {[lindex $starts [expr {$i + 1}] 0] - 1}]
    } else {
      set last end
    }
    set path [string range $text $first $last]
    set types [regexp -all -inline -line {^Path Type:\s+(\S+)\s*$} $path]
    set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $path]
    if {[llength $types] != 2 || [llength $slacks] != 3} {
      error "timing path [expr {$i + 1}] has no single type and slack"
    }
    set type [lindex $types 1]
    lassign [lrange $slacks 1 2] slack verdict
    if {$type ni {max min}} {
      error "timing path [expr {$i + 1}] has an unknown type: $type"
    }
    if {![string is double -strict $slack] || [catch {expr {abs($slack)}}]} {
      error "timing path [expr {$i + 1}] has a slack that is no number: $slack"
    }
    if {($slack < 0) != ($verdict eq "VIOLATED")} {
      error "timing path [expr {$i + 1}] reads $slack but $verdict"
    }
    lappend paths [list $type $slack]
  }
  return $paths
}

# Worst slack of one type: max for setup and recovery, min for hold and removal.
proc flow::worst_slack {text type} {
  if {$type ni {max min}} {
    error "unknown path type: $type"
  }
  set worst {}
  foreach path [flow::path_slacks $text] {
    lassign $path path_type slack
    if {$path_type eq $type && ($worst eq {} || $slack < $worst)} {
      set worst $slack
    }
  }
  if {$worst eq {}} {
    error "timing report has no $type paths"
  }
  return $worst
}

# parasitics
# Drivers that report_parasitic_annotation names as lacking extracted wires,
# read ahead of the first path. The clock tree's dummy loads (clkload) drive
# no net and are left out.
proc flow::unannotated {text} {
  set head $text
  if {[regexp -indices -line {^Startpoint:} $text where]} {
    set head [string range $text 0 [expr {[lindex $where 0] - 1}]]
  }
  if {![regexp -line {^Found (\d+) unannotated drivers\.$} $head -> count]
      || ![regexp -line {^Found (\d+) partially unannotated drivers\.$} $head -> partial]} {
    error "timing report has no parasitic annotation"
  }
  set named [regexp -all -inline -line {^ (\S+)$} $head]
  if {[llength $named] / 2 != $count + $partial} {
    error "timing report counts [expr {$count + $partial}] unannotated drivers but names [expr {[llength $named] / 2}]"
  }
  set drivers {}
  foreach {line driver} $named {
    if {![string match clkload*/* $driver]} {
      lappend drivers $driver
    }
  }
  return $drivers
}

# routing violations
# The count that the detailed router leaves in its metrics, checked against
# the entries of its violation report.
proc flow::route_violations {metrics_text report_text} {
  if {[catch {json::json2dict $metrics_text} metrics]} {
    error "route metrics unreadable: $metrics"
  }
  set key detailedroute__route__drc_errors
  if {![dict exists $metrics $key]} {
    error "route metrics lack $key"
  }
  set count [dict get $metrics $key]
  if {![string is entier -strict $count] || $count < 0} {
    error "route metrics give no count of violations: $count"
  }
  set listed [regexp -all -line {^violation type:} $report_text]
  if {$listed != $count} {
    error "route metrics give $count violations but the report lists $listed"
  }
  return $count
}

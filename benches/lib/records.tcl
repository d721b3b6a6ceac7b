#------------------------------------------------------------------------------
# records.tcl   figures of the model's records
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval records {}

# figures of a bench run, from its command log
proc records::run_values {folder} {
  set path [file join $folder command.log]
  if {![file readable $path]} {
    error "missing run log: $path"
  }
  return [measure::read_values [spice::slurp $path]]
}

# error of each of the 14 trips (positive 1 to 7, negative 1 to 7) against
# its nominal threshold, in percent
proc records::relative_pct {trips} {
  if {[llength $trips] != 14} {
    error "relative error needs 14 trips, not [llength $trips]"
  }
  set nominal [concat $measure::thresholds_ua $measure::thresholds_ua]
  return [lmap trip $trips t $nominal {
    if {![string is double -strict $trip] || [catch {expr {$trip > 0}} positive] || !$positive} {
      error "bad trip: $trip"
    }
    expr {($trip / $t - 1.0) * 100.0}
  }]
}

# mean, sample sigma, least and greatest
proc records::statistics {values} {
  set count [llength $values]
  if {$count == 0} {
    error "statistics of no values"
  }
  set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
  set square 0.0
  foreach value $values {
    set square [expr {$square + ($value - $mean) ** 2}]
  }
  set sigma [expr {$count > 1 ? sqrt($square / ($count - 1)) : 0.0}]
  return [list $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# TRIM, HALF and both search codes from the 14 trips at code 16, by the
# rule of cloq_trim on threshold 4 of each sign
proc records::calibrate {middle} {
  if {[llength $middle] != 14} {
    error "calibration needs 14 trips at code 16, not [llength $middle]"
  }
  set codes [list [trim::code_for [lindex $middle 3]] [trim::code_for [lindex $middle 10]]]
  return [concat [trim::combine {*}$codes] $codes]
}

# largest magnitude of a list
proc records::worst {values} {
  if {[llength $values] == 0} {
    error "worst of no values"
  }
  return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

#------------------------------------------------------------------------------
# steps.tcl   step and reversal schedule of the decision bench
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval steps {
  variable edge 20e-9
}

# Idle before a step, from the magnitude in uA of the step before it: the
# first pair of a table {magnitude idle ...}, rising in magnitude, whose
# magnitude is not below it.
proc steps::idle_after {magnitude table} {
  if {[llength $table] < 2 || [llength $table] % 2} {
    error "idle table of [llength $table] entries"
  }
  foreach {bound idle} $table {
    if {$magnitude <= $bound} {
      return $idle
    }
  }
  error "no idle for a step of $magnitude uA"
}

# Steps from zero: a list of signed levels in uA, each held for hold and
# then returned to zero. The first edge is at start; each later one follows
# the return to zero by the idle of idle_after. Returns the PWL points,
# one {edge level} pair per step and the time the last step returns.
proc steps::from_zero {levels start hold table} {
  variable edge
  if {[llength $levels] == 0} {
    error "no steps"
  }
  set points {0 0}
  set steps {}
  set time $start
  set previous ""
  foreach level $levels {
    if {![string is double -strict $level] || $level == 0} {
      error "bad step level: $level"
    }
    if {$previous ne ""} {
      set time [expr {$time + [idle_after [expr {abs($previous)}] $table]}]
    }
    set current [expr {$level * 1e-6}]
    lappend points $time 0 [expr {$time + $edge}] $current [expr {$time + $hold}] $current [expr {$time + $hold + $edge}] 0
    lappend steps [list $time $level]
    set time [expr {$time + $hold}]
    set previous $level
  }
  return [list $points $steps $time]
}

# Levels held one after the other from start, each for hold, the first
# entered from zero. Returns the PWL points (without the origin), one
# {edge from to} triple per reversal and the end of the last hold.
proc steps::reversals {levels start hold} {
  variable edge
  if {[llength $levels] < 2} {
    error "reversals need two levels or more"
  }
  set points [list $start 0]
  set reversals {}
  set time $start
  set previous 0.0
  foreach level $levels {
    if {![string is double -strict $level] || $level == 0} {
      error "bad reversal level: $level"
    }
    if {$previous != 0 && ($previous > 0) == ($level > 0)} {
      error "levels $previous and $level do not reverse"
    }
    lappend points [expr {$time + $edge}] [expr {$level * 1e-6}] [expr {$time + $hold}] [expr {$level * 1e-6}]
    if {$previous != 0} {
      lappend reversals [list $time $previous $level]
    }
    set previous $level
    set time [expr {$time + $hold}]
  }
  return [list $points $reversals $time]
}

# label of a signed level in uA by its whole microamperes, such as neg9
# for -9.9 uA
proc steps::label {level} {
  return [format %s%d [expr {$level > 0 ? "pos" : "neg"}] [expr {int(floor(abs($level)))}]]
}

# Wrong readings of one level: the code against the number of thresholds
# below its magnitude, and SIGN against its polarity. Returns 0, 1 or 2.
proc steps::wrong_readings {level code sign} {
  if {![string is double -strict $level] || $level == 0} {
    error "bad level: $level"
  }
  if {![string is integer -strict $code] || $code < 0 || $code > 7 || $sign ni {0 1}} {
    error "garbled reading: code $code, sign $sign"
  }
  set expected_sign [expr {$level > 0 ? 1 : 0}]
  return [expr {($code != [measure::expected_code $level]) + ($sign != $expected_sign)}]
}

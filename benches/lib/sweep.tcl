#------------------------------------------------------------------------------
# sweep.tcl   source-current windows around expected trip points
#------------------------------------------------------------------------------
package require Tcl 8.6

# A trimmed window steps 0.5% within 3% of its centre, so a trip there is
# good to 0.25%, and reaches out to 9.5% in three coarser steps, where a trip
# is still printed, to 1.5%, but already fails the 4% limit.
namespace eval sweep {
  variable inner_span 0.03
  variable inner_step 0.005
  variable outer      {0.045 0.065 0.095}
}

# Relative steps of one window, from its low edge to its high edge. With no
# arguments, the trimmed window above.
proc sweep::window_factors {{span ""} {step ""} {outer_offsets ""}} {
  variable inner_span
  variable inner_step
  variable outer
  if {$span eq ""} {
    set span $inner_span
    set step $inner_step
    set outer_offsets $outer
  }
  if {![string is double -strict $span] || ![string is double -strict $step] || $step <= 0 || $span < $step} {
    error "bad window: span $span, step $step"
  }
  set factors {}
  foreach offset [lsort -real -decreasing $outer_offsets] {
    if {$offset <= $span} {
      error "outer offset $offset inside the span $span"
    }
    lappend factors [expr {1.0 - $offset}]
  }
  set count [expr {int(round(2 * $span / $step))}]
  for {set i 0} {$i <= $count} {incr i} {
    lappend factors [expr {1.0 - $span + $i * $step}]
  }
  foreach offset [lsort -real $outer_offsets] {
    lappend factors [expr {1.0 + $offset}]
  }
  return $factors
}

# centres: signed window centres in uA, visited in the order given, each
# window from its smallest magnitude to its largest. Between two windows of
# one sign the sweep adds filling points no more than 4% apart, because a
# large jump between DC points falls back to a slow operating point. Returns
# the currents in A and each window's index range.
proc sweep::window_currents {centres {factors ""}} {
  if {[llength $centres] == 0} {
    error "no window centres"
  }
  if {$factors eq ""} {
    set factors [window_factors]
  }
  set currents {}
  set ranges {}
  set last_ua 0.0
  foreach centre $centres {
    if {![string is double -strict $centre] || $centre == 0} {
      error "bad window centre: $centre"
    }
    set first_ua [expr {$centre * [lindex $factors 0]}]
    if {$last_ua * $first_ua > 0} {
      for {set value [expr {$last_ua * 1.04}]} {abs($value) < abs($first_ua)} {set value [expr {$value * 1.04}]} {
        lappend currents [expr {$value * 1e-6}]
      }
    }
    set first [llength $currents]
    foreach factor $factors {
      lappend currents [expr {$centre * $factor * 1e-6}]
    }
    lappend ranges [list $first [expr {[llength $currents] - 1}]]
    set last_ua [expr {[lindex $currents end] * 1e6}]
  }
  return [list $currents $ranges]
}

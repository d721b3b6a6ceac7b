#------------------------------------------------------------------------------
# sweep.tcl   source-current windows around expected trip points
#------------------------------------------------------------------------------
package require Tcl 8.6

# A trimmed window steps 0.5% within 3% of its centre, so a trip there is
# good to 0.25%, and reaches out to 20% in coarser steps, so that every
# mismatch sample still prints a trip, good to 3% at the far end, where it
# already fails the 4% limit.
namespace eval sweep {
  variable inner_span 0.03
  variable inner_step 0.005
  variable outer      {0.045 0.065 0.095 0.14 0.2}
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

# centres: signed window centres in uA, grouped by sign in the order given.
# The windows of one sign merge into one run of rising magnitude, where
# windows overlap, and between windows the sweep adds filling points no
# more than 4% apart, because a large jump between DC points, or a step
# back, falls back to a slow operating point. Returns the currents in A and
# each window's index range, which may hold points of a neighbour.
proc sweep::window_currents {centres {factors ""}} {
  if {[llength $centres] == 0} {
    error "no window centres"
  }
  if {$factors eq ""} {
    set factors [window_factors]
  }
  foreach centre $centres {
    if {![string is double -strict $centre] || $centre == 0} {
      error "bad window centre: $centre"
    }
  }

  # groups of one sign
  set groups {}
  set group {}
  foreach centre $centres {
    if {[llength $group] && ($centre > 0) != ([lindex $group 0] > 0)} {
      lappend groups $group
      set group {}
    }
    lappend group $centre
  }
  lappend groups $group

  set currents {}
  set ranges {}
  foreach group $groups {
    set sign [expr {[lindex $group 0] > 0 ? 1.0 : -1.0}]
    set magnitudes {}
    foreach centre $group {
      foreach factor $factors {
        lappend magnitudes [expr {abs($centre) * $factor}]
      }
    }
    set magnitudes [lsort -real -unique $magnitudes]
    set filled [lindex $magnitudes 0]
    foreach value [lrange $magnitudes 1 end] {
      for {set fill [expr {[lindex $filled end] * 1.04}]} {$fill < $value / 1.0001} {set fill [expr {$fill * 1.04}]} {
        lappend filled $fill
      }
      lappend filled $value
    }
    set offset [llength $currents]
    foreach value $filled {
      lappend currents [expr {$sign * $value * 1e-6}]
    }
    foreach centre $group {
      set low [expr {abs($centre) * [lindex $factors 0] * (1 - 1e-9)}]
      set high [expr {abs($centre) * [lindex $factors end] * (1 + 1e-9)}]
      set first -1
      set last -1
      for {set i 0} {$i < [llength $filled]} {incr i} {
        set value [lindex $filled $i]
        if {$value >= $low && $first < 0} {
          set first $i
        }
        if {$value <= $high} {
          set last $i
        }
      }
      lappend ranges [list [expr {$first + $offset}] [expr {$last + $offset}]]
    }
  }
  return [list $currents $ranges]
}

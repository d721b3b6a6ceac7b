#------------------------------------------------------------------------------
# sweep.tcl   source-current windows around expected trip points
#------------------------------------------------------------------------------
package require Tcl 8.6

# A trimmed window steps 0.5% within 2% of its centre and 1% out to 7%, so
# a trip near the 4% limit is good to 0.5%, and reaches out to 20% in steps
# of 1.5 to 2.5%, so that every mismatch sample still prints a trip, good to
# 1.25% at the far end, where it already fails the limit. A comparator that
# flips across a wide step often sends the DC solution back to gmin
# stepping (about 15 s on the whole macro), so these outer points cost less
# than they add. Points of one sign are at most 10% apart.
namespace eval sweep {
  variable inner_span        0.02
  variable inner_step        0.005
  variable outer             {0.03 0.04 0.05 0.06 0.07 0.085 0.1 0.125 0.15 0.175 0.2}
  variable fill_ratio        1.1
  variable clamp_conductance 1e-3
  variable clamp_start       1e-8
  variable bridge_ratio      1.7
  variable level_step        0.15
  variable bridge_floor      2e-9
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
# more than fill_ratio apart (or the ratio given), because a large jump
# between DC points falls back to a cold operating point. Returns the
# currents in A and each window's index range, which may hold points of a
# neighbour.
proc sweep::window_currents {centres {factors ""} {ratio ""}} {
  variable fill_ratio
  if {$ratio eq ""} {
    set ratio $fill_ratio
  }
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
      for {set fill [expr {[lindex $filled end] * $ratio}]} {$fill < $value / 1.0001} {set fill [expr {$fill * $ratio}]} {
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

# Sign groups of a list of sweep currents: the index where the second sign
# starts, or the length of the list for one sign.
proc sweep::sign_split {currents} {
  if {[llength $currents] == 0} {
    error "no sweep currents"
  }
  set split [llength $currents]
  for {set i 0} {$i < [llength $currents]} {incr i} {
    set value [lindex $currents $i]
    if {![string is double -strict $value] || $value == 0} {
      error "bad sweep current: $value"
    }
    if {$i > 0 && ($value > 0) != ([lindex $currents [expr {$i - 1}]] > 0)} {
      if {$split < [llength $currents]} {
        error "sweep currents change sign more than once"
      }
      set split $i
    }
  }
  return $split
}

# Points from one current through zero to another of the other sign,
# excluding both, in steps of at most bridge_ratio down to bridge_floor.
# The class-AB stage hands over between its sides within a few nA of zero,
# where larger steps fall back to a cold operating point at some corners.
proc sweep::bridge {from to} {
  variable bridge_ratio
  variable bridge_floor
  set points {}
  for {set value [expr {$from / $bridge_ratio}]} {abs($value) > $bridge_floor} {set value [expr {$value / $bridge_ratio}]} {
    lappend points $value
  }
  lappend points 0.0
  set up {}
  for {set value [expr {$to / $bridge_ratio}]} {abs($value) > $bridge_floor} {set value [expr {$value / $bridge_ratio}]} {
    set up [linsert $up 0 $value]
  }
  return [concat $points $up]
}

# Path of a DC sweep with every summing node held: one sign after the
# other, joined by a bridge through zero. Returns the currents in path order
# and, for each current given, its place on the path.
proc sweep::held_path {currents} {
  set split [sign_split $currents]
  if {$split == [llength $currents]} {
    return [list $currents [lsearch -all $currents *]]
  }
  set bridge [bridge [lindex $currents [expr {$split - 1}]] [lindex $currents $split]]
  set order [concat [lrange $currents 0 [expr {$split - 1}]] $bridge [lrange $currents $split end]]
  set places [lsearch -all $currents *]
  set offset [llength $bridge]
  set places [concat [lrange $places 0 [expr {$split - 1}]] [lmap place [lrange $places $split end] {expr {$place + $offset}}]]
  return [list $order $places]
}

# Path of a DC sweep over the currents of window_currents, one sign after
# the other, with the summing-node clamps of fixture::clamps. A jump from
# the end of the first sign to the start of the second, or a large step in
# which a comparator flips, falls back to a cold operating point, about
# 13 s on the whole macro with its extracted core. The path instead clamps
# every summing node at the top of the first sign (conductance raised in
# steps of 8, then the level moved from 0 to the given one in steps of at
# most level_step), crosses zero on the bridge with the nodes held, and
# releases the clamps in steps of 8 at the start of the second sign. It
# also starts with the nodes held and releases them before the first point
# read, because at some mismatch samples the cold operating point with the
# comparators free does not converge.
# Returns the currents, clamp conductances and levels in path order and,
# for each current given, its place on the path.
proc sweep::clamped_path {currents level} {
  variable clamp_conductance
  variable clamp_start
  variable level_step
  if {![string is double -strict $level] || $level <= 0} {
    error "bad clamp level: $level"
  }
  set split [sign_split $currents]
  set places [lsearch -all $currents *]
  if {$split == [llength $currents]} {
    return [list $currents [lrepeat [llength $currents] 0.0] [lrepeat [llength $currents] 0.0] $places]
  }

  # start held, released before the first point read
  set path {}
  set first [lindex $currents 0]
  for {set g $clamp_conductance} {$g > $clamp_start} {set g [expr {$g / 8}]} {
    lappend path [list $first $g $level]
  }
  set offset_first [llength $path]
  foreach current [lrange $currents 0 [expr {$split - 1}]] {
    lappend path [list $current 0.0 0.0]
  }

  # engage at the end of the first sign
  set top [lindex $currents [expr {$split - 1}]]
  for {set g $clamp_start} {$g < $clamp_conductance} {set g [expr {$g * 8}]} {
    lappend path [list $top $g 0.0]
  }
  set steps [expr {int(ceil($level / $level_step))}]
  for {set k 0} {$k <= $steps} {incr k} {
    lappend path [list $top $clamp_conductance [expr {$level * $k / $steps}]]
  }

  # across zero, held
  set start [lindex $currents $split]
  foreach current [bridge $top $start] {
    lappend path [list $current $clamp_conductance $level]
  }

  # release at the start of the second sign
  for {set g $clamp_conductance} {$g > $clamp_start} {set g [expr {$g / 8}]} {
    lappend path [list $start $g $level]
  }
  set offset [expr {[llength $path] - $split}]
  foreach current [lrange $currents $split end] {
    lappend path [list $current 0.0 $level]
  }
  set places [concat [lmap place [lrange $places 0 [expr {$split - 1}]] {expr {$place + $offset_first}}] \
    [lmap place [lrange $places $split end] {expr {$place + $offset}}]]

  return [list [lmap point $path {lindex $point 0}] [lmap point $path {lindex $point 1}] \
    [lmap point $path {lindex $point 2}] $places]
}

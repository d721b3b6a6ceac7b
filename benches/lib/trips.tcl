#------------------------------------------------------------------------------
# trips.tcl   the 14 trip points of the whole macro at a code
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval trips {
  variable outside 0
  variable retries 0
  variable points  0
  variable levels  {}
  variable window  {0.04 0.04 {0.08 0.14 0.2}}
}

# Every summing node is held by a voltage source at its own comparator's
# switching level, so that no comparator flips, and the trip is where the
# current into the holder passes zero. Each holder copies the first
# inverter's output back onto its input, which sits exactly where that
# output crosses its input, at every point of the sweep. The sweep sets the
# source current by table of a control voltage, over windows of
# benches/lib/sweep.tcl on the path of trips::path.
#
# window: a held current is nearly a straight line in the input, so its
# windows step 4% within 8% of nominal and 6% beyond, out to 20%. Trips
# read between those points lie within 0.003% of trips read between points
# 0.5% apart (the 463-point held sweep at typical, decimated), which the
# free sweep needed because it could only read a trip midway between two
# points.

# The first inverter's output node; the drawn core arrives flat, with the
# instance path joined by "_".
proc trips::inverter_node {k extracted} {
  if {$extracted} {
    return xdut.xcore.xc${k}_mid
  }
  return xdut.xcore.xc${k}.mid
}

proc trips::held_deck {vdd code half currents extracted} {
  set holders {}
  set saved {}
  for {set k 1} {$k <= 7} {incr k} {
    lappend holders "EHOLD$k xdut.sum$k hold$k [inverter_node $k $extracted] 0 1" "VHOLD$k hold$k 0 DC 0"
    lappend saved i(vhold$k) v(xdut.sum$k)
  }
  return [join [list \
    [fixture::supplies $vdd] \
    [fixture::swept_source $currents] \
    {*}$holders \
    [fixture::trim_pins $code $half $vdd] \
    [fixture::macro] \
    ".option klu" \
    ".control" \
    "dc VCTL 0 [expr {[llength $currents] - 1}] 1" \
    "wrdata held $saved" \
    ".endc" \
  ] \n]
}

# Trip from the current into a held node: magnitudes in uA, rising, and
# the holder's currents at them. Below its trip the ladder branch outweighs
# the fan-out copy and the current is positive, so the trip is where it
# falls through zero. A trip beyond the points is taken at the nearer end
# and flagged, so that the error printed is a bound that already fails the
# limit. Returns the trip and 1 when it lies outside.
proc trips::held_trip {magnitudes currents} {
  if {[llength $magnitudes] != [llength $currents] || [llength $magnitudes] < 2} {
    error "held trip needs two equal lists of at least two points"
  }
  foreach value [concat $magnitudes $currents] {
    if {![string is double -strict $value] || [catch {expr {abs($value)}}]} {
      error "held trip on a value that is no number: $value"
    }
  }
  for {set i 1} {$i < [llength $magnitudes]} {incr i} {
    if {[lindex $magnitudes $i] <= [lindex $magnitudes [expr {$i - 1}]]} {
      error "held trip magnitudes do not rise: $magnitudes"
    }
  }
  if {[lindex $currents 0] <= 0 && [lindex $currents end] >= 0} {
    error "held current does not fall as the input rises: $currents"
  }
  if {[lindex $currents 0] <= 0} {
    return [list [lindex $magnitudes 0] 1]
  }
  if {[lindex $currents end] >= 0} {
    return [list [lindex $magnitudes end] 1]
  }
  return [list [measure::crossing $magnitudes $currents 0.0 fall] 0]
}

# Linear interpolation of ys at x over rising xs, held at the ends.
proc trips::value_at {xs ys x} {
  if {[llength $xs] != [llength $ys] || [llength $xs] == 0} {
    error "interpolation needs two equal, non-empty lists"
  }
  if {$x <= [lindex $xs 0]} {
    return [lindex $ys 0]
  }
  for {set i 1} {$i < [llength $xs]} {incr i} {
    set x1 [lindex $xs $i]
    if {$x <= $x1} {
      set x0 [lindex $xs [expr {$i - 1}]]
      set y0 [lindex $ys [expr {$i - 1}]]
      return [expr {$y0 + ($x - $x0) * ([lindex $ys $i] - $y0) / ($x1 - $x0)}]
    }
  }
  return [lindex $ys end]
}

# Path of the held sweep: the first sign falling in magnitude, then the
# bridge of sweep::held_path between the two smallest magnitudes, then the
# second sign rising. A bridge down from the top of the first sign, in
# steps of 1.7, sent the DC solution back to gmin stepping three times at
# slow_cold. Returns the currents in path order and, for each current
# given, its place on the path.
proc trips::path {currents} {
  set split [sweep::sign_split $currents]
  set ordered [concat [lreverse [lrange $currents 0 [expr {$split - 1}]]] [lrange $currents $split end]]
  lassign [sweep::held_path $ordered] order places
  set mapped {}
  for {set i 0} {$i < [llength $currents]} {incr i} {
    lappend mapped [lindex $places [expr {$i < $split ? $split - 1 - $i : $i}]]
  }
  return [list $order $mapped]
}

# Trips from the held sweep's rows, one per current of window_currents, as
# wrdata writes them: sweep index and i(VHOLDk), then sweep index and
# v(SUMk), for k = 1 to 7. Window n reads comparator n mod 7 + 1. Sets
# outside and levels.
proc trips::window_trips {rows currents ranges} {
  variable outside 0
  variable levels {}
  if {[llength $rows] != [llength $currents]} {
    error "[llength $rows] held rows for [llength $currents] currents"
  }
  foreach row $rows {
    if {[llength $row] != 28} {
      error "held sweep row of [llength $row] fields"
    }
  }
  set trips {}
  set index 0
  foreach range $ranges {
    lassign $range first last
    set k [expr {$index % 7 + 1}]
    set magnitudes {}
    set held {}
    set volts {}
    for {set i $first} {$i <= $last} {incr i} {
      lappend magnitudes [expr {abs([lindex $currents $i]) * 1e6}]
      lappend held [lindex $rows $i [expr {4 * $k - 3}]]
      lappend volts [lindex $rows $i [expr {4 * $k - 1}]]
    }
    lassign [held_trip $magnitudes $held] trip beyond
    incr outside $beyond
    lappend trips $trip
    lappend levels [value_at $magnitudes $volts $trip]
    incr index
  }
  return $trips
}

# The trips in uA at the corner, with the trim code and half step held:
# positive thresholds 1 to 7, then negative 1 to 7. Sets outside, retries,
# points and levels (the held level in V at each trip, in the same order).
proc trips::measure {vdd code half} {
  variable retries
  variable points

  set extracted [spice::core_extracted [spice::slurp [spice::env SIGNOFF_NETLIST]]]
  variable window
  set centres [concat $measure::thresholds_ua [lmap t $measure::thresholds_ua {expr {-$t}}]]
  lassign [sweep::window_currents $centres [sweep::window_factors {*}$window]] currents ranges
  # A sweep with one point out of reach runs once more on points 0.2% higher,
  # which moves every trip window by far less than its step.
  set deck [list apply {{vdd code half extracted currents} {
    trips::held_deck $vdd $code $half [lindex [trips::path $currents] 0] $extracted
  }} $vdd $code $half $extracted]
  lassign [spice::run_shifted held [spice::header] $deck $currents] currents retries
  lassign [trips::path $currents] order places
  set points [llength $order]

  set swept [measure::read_table [file join [spice::env SIGNOFF_DIR] held]]
  if {[llength $swept] != $points} {
    error "held sweep has [llength $swept] points, not $points"
  }
  set rows [lmap place $places {lindex $swept $place}]
  return [window_trips $rows $currents $ranges]
}

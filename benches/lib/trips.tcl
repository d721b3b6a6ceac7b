#------------------------------------------------------------------------------
# trips.tcl   the 14 trip points of the whole macro at a code
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval trips {
  variable outside 0
  variable retries 0
  variable points  0
}

# Every trip at the corner comes from one DC sweep of a control voltage that
# sets the source current by table, over the windows of benches/lib/sweep.tcl
# on the path of sweep::clamped_path. Only its first point starts from a
# cold operating point, and only the points with the clamps off are read.
proc trips::sweep_deck {vdd code half currents conductances levels} {
  return [join [list \
    [fixture::supplies $vdd] \
    [fixture::swept_source $currents] \
    [fixture::clamps $conductances $levels] \
    [fixture::trim_pins $code $half $vdd] \
    [fixture::macro] \
    ".option klu" \
    ".control" \
    "dc VCTL 0 [expr {[llength $currents] - 1}] 1" \
    "wrdata sweep v(xdut.above_n1) v(xdut.above_n2) v(xdut.above_n3) v(xdut.above_n4) v(xdut.above_n5) v(xdut.above_n6) v(xdut.above_n7)" \
    ".endc" \
  ] \n]
}

# ABOVE_Nk falls as the magnitude passes threshold k. A trip beyond the
# window is taken at the window's edge and counted as outside, so that the
# error printed is a bound that already fails the limit.
proc trips::window_trip {rows currents range k vdd} {
  variable outside
  lassign $range first last
  set xs {}
  set ys {}
  for {set i $first} {$i <= $last} {incr i} {
    set row [lindex $rows $i]
    if {[llength $row] != 14} {
      error "sweep row of [llength $row] fields"
    }
    lappend xs [expr {abs([lindex $currents $i]) * 1e6}]
    lappend ys [lindex $row [expr {2 * $k - 1}]]
  }
  set level [expr {$vdd / 2.0}]
  if {[lindex $ys 0] < $level} {
    incr outside
    return [lindex $xs 0]
  }
  if {[lindex $ys end] > $level} {
    incr outside
    return [lindex $xs end]
  }
  return [measure::crossing $xs $ys $level fall]
}

# The trips in uA at the corner, with the trim code and half step held:
# positive thresholds 1 to 7, then negative 1 to 7. Sets outside, retries
# and points.
proc trips::measure {vdd code half} {
  variable outside 0
  variable retries
  variable points

  lassign [sweep::window_currents [concat $measure::thresholds_ua [lmap t $measure::thresholds_ua {expr {-$t}}]]] currents ranges
  # A sweep with one point out of reach runs once more on points 0.2% higher,
  # which moves every trip window by far less than its step.
  set deck [list apply {{vdd code half currents} {
    lassign [sweep::clamped_path $currents [expr {$vdd / 2.0}]] order conductances levels
    trips::sweep_deck $vdd $code $half $order $conductances $levels
  }} $vdd $code $half]
  lassign [spice::run_shifted sweep [spice::header] $deck $currents] currents retries
  lassign [sweep::clamped_path $currents [expr {$vdd / 2.0}]] order conductances levels places
  set points [llength $order]
  set swept [measure::read_table [file join [spice::env SIGNOFF_DIR] sweep]]
  if {[llength $swept] != $points} {
    error "sweep has [llength $swept] points, not $points"
  }
  set rows [lmap place $places {lindex $swept $place}]

  set trimmed {}
  set index 0
  foreach range $ranges {
    lappend trimmed [window_trip $rows $currents $range [expr {$index % 7 + 1}] $vdd]
    incr index
  }
  return $trimmed
}

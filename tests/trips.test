#------------------------------------------------------------------------------
# trips.test   held-node trips of the thresholds bench
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure spice fixture sweep trips} {
  source [file join $root benches lib $library.tcl]
}

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# A held node takes the ladder branch less the fan-out copy: with a branch of
# 2.94 uA and a copy ratio of 0.98 the current passes zero at 3.0 uA.
proc held_currents {magnitudes ratio branch_ua} {
  lmap magnitude $magnitudes {expr {1e-6 * ($branch_ua - $ratio * $magnitude)}}
}
set magnitudes {2.4 2.9 2.95 3.05 3.6}

# one window
test held-known {the trip is where the held current passes zero} -body {
  lassign [trips::held_trip $magnitudes [held_currents $magnitudes 0.98 2.94]] trip outside
  list [near $trip 3.0 1e-9] $outside
} -result {1 0}
test held-ratio {a copy ratio of two halves the trip} -body {
  near [lindex [trips::held_trip {1.2 1.45 1.5 1.55 1.8} [held_currents {1.2 1.45 1.5 1.55 1.8} 1.96 2.94]] 0] 1.5 1e-9
} -result 1
test held-below {a trip below the window is its low edge, flagged} -body {
  trips::held_trip $magnitudes [held_currents $magnitudes 1.0 2.0]
} -result {2.4 1}
test held-above {a trip above the window is its high edge, flagged} -body {
  trips::held_trip $magnitudes [held_currents $magnitudes 1.0 4.0]
} -result {3.6 1}
test held-swapped {a current that rises through the window fails} -body {
  trips::held_trip $magnitudes [lmap value [held_currents $magnitudes 0.98 2.94] {expr {-$value}}]
} -returnCodes error -match glob -result {held current does not fall*}
test held-falling-magnitudes {magnitudes out of order fail} -body {
  trips::held_trip [lreverse $magnitudes] [held_currents $magnitudes 0.98 2.94]
} -returnCodes error -match glob -result {held trip magnitudes do not rise*}
test held-garbled {unequal lists or a value that is no number fail} -body {
  list [catch {trips::held_trip {2.5 3.1} {1e-9}} a] $a [catch {trips::held_trip {2.5 3.1} {1e-9 nan}} b] $b
} -result {1 {held trip needs two equal lists of at least two points} 1 {held trip on a value that is no number: nan}}

# interpolation
test value-at {a value between points, and held at either end} -body {
  list [trips::value_at {1.0 2.0 4.0} {0.5 0.7 0.3} 3.0] [trips::value_at {1.0 2.0} {0.5 0.7} 0.2] \
    [trips::value_at {1.0 2.0} {0.5 0.7} 9.0]
} -result {0.5 0.5 0.7}

# Whole sweep: comparator k of the positive windows trips 1% per k high, of
# the negative windows 0.5% per k low, at a level of 0.58 V plus 1 mV per k.
# A column or window read from the wrong comparator moves its trip.
proc synthetic_rows {currents} {
  set rows {}
  foreach current $currents {
    set magnitude [expr {abs($current) * 1e6}]
    set row {}
    foreach threshold $measure::thresholds_ua k {1 2 3 4 5 6 7} {
      set trip [expr {$current > 0 ? $threshold * (1 + 0.01 * $k) : $threshold * (1 - 0.005 * $k)}]
      lappend row 0 [expr {1e-6 * ($trip - $magnitude) / $threshold}] 0 [expr {0.58 + 1e-3 * $k}]
    }
    lappend rows $row
  }
  return $rows
}
set centres [concat $measure::thresholds_ua [lmap t $measure::thresholds_ua {expr {-$t}}]]
lassign [sweep::window_currents $centres] currents ranges

test windows-known {every window reads its own comparator} -body {
  set trips [trips::window_trips [synthetic_rows $currents] $currents $ranges]
  set misses 0
  foreach trip $trips threshold [concat $measure::thresholds_ua $measure::thresholds_ua] index [lsearch -all $trips *] {
    set k [expr {$index % 7 + 1}]
    set expected [expr {$index < 7 ? $threshold * (1 + 0.01 * $k) : $threshold * (1 - 0.005 * $k)}]
    if {![near $trip $expected 1e-9]} {incr misses}
  }
  list [llength $trips] $misses $trips::outside
} -result {14 0 0}
test windows-levels {the level at each trip is its comparator's} -body {
  trips::window_trips [synthetic_rows $currents] $currents $ranges
  lmap level $trips::levels {format %.3f $level}
} -result {0.581 0.582 0.583 0.584 0.585 0.586 0.587 0.581 0.582 0.583 0.584 0.585 0.586 0.587}
test windows-outside {a trip beyond its window is counted} -body {
  set rows [synthetic_rows $currents]
  lassign [lindex $ranges 3] first last
  for {set i $first} {$i <= $last} {incr i} {
    lset rows $i 13 -1e-9
  }
  set trips [trips::window_trips $rows $currents $ranges]
  list $trips::outside [near [lindex $trips 3] [expr {abs([lindex $currents $first]) * 1e6}] 1e-9]
} -result {1 1}
test windows-short-row {a row short of 28 fields fails} -body {
  set rows [synthetic_rows $currents]
  lset rows 5 [lrange [lindex $rows 5] 0 26]
  trips::window_trips $rows $currents $ranges
} -returnCodes error -match glob -result {held sweep row of 27 fields}
test windows-count {a table short of one row fails} -body {
  trips::window_trips [lrange [synthetic_rows $currents] 1 end] $currents $ranges
} -returnCodes error -match glob -result {*held rows for*}

# path
test path-places {every current sits at its place on the path} -body {
  set currents {1e-6 2e-6 4e-6 -1e-6 -2e-6}
  lassign [trips::path $currents] order places
  set misses 0
  foreach current $currents place $places {
    if {[lindex $order $place] != $current} {incr misses}
  }
  list $misses [lindex $order 0] [lindex $order end]
} -result {0 4e-6 -2e-6}
test path-bridge {the bridge joins the two smallest magnitudes} -body {
  lassign [trips::path {1e-6 2e-6 -1e-6 -2e-6}] order places
  set bridge [lrange $order 2 end-2]
  list [expr {max(abs([lindex $bridge 0]), abs([lindex $bridge end])) < 1e-6}] [expr {0.0 in $bridge}] [lrange $places 0 1]
} -result {1 1 {1 0}}

# deck
test deck-holders {each summing node copies its own first inverter} -body {
  set text [trips::held_deck 1.2 18 0 {1e-6 2e-6} 1]
  list [regexp -all -line {^EHOLD(\d) xdut\.sum\1 hold\1 xdut\.xcore\.xc\1_mid 0 1$} $text] \
    [regexp -all -line {^VHOLD(\d) hold\1 0 DC 0$} $text] \
    [regexp -line {^wrdata held i\(vhold1\) v\(xdut\.sum1\) i\(vhold2\) .* i\(vhold7\) v\(xdut\.sum7\)$} $text] \
    [regexp -line {^dc VCTL 0 1 1$} $text]
} -result {7 7 1 1}
test deck-schematic {the schematic core names the inverter through its instance} -body {
  list [trips::inverter_node 3 0] [trips::inverter_node 3 1]
} -result {xdut.xcore.xc3.mid xdut.xcore.xc3_mid}

cleanupTests

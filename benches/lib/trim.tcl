#------------------------------------------------------------------------------
# trim.tcl   two-sided trim search on the transistors
#------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] sweep.tcl]

# A change of trim code costs the DC solution a full gmin stepping (about
# 12 s on the whole macro with its extracted core), so the bench does not
# step the code. It measures threshold 4 of each sign at mid-scale, 27 C and
# 1.2 V, and applies the rule of cloq_trim to the codes that the DAC law
# gives from there: threshold 4 at code c is T4(16) x (0.84 + 0.01 c). The
# law holds to the DAC's unit error, about 0.1% of a threshold at the ends
# of the range, which is below the search's own resolution of 2 to 6 nA at
# 3.0 uA. The search itself runs in d_cosim in the system bench.
# Every summing node is held at VDD/2, the comparators' trip level, by the
# clamps of fixture::clamps, so no comparator flips and the sweep crosses
# zero without a cold operating point. Node 4 then moves by 1 mV per uA of
# difference between ladder branch 4 and fan-out output 4, and the trip is
# where it passes the level. Two points of each sign span the trips of
# codes 0 to 31.
namespace eval trim {
  variable points    0
  variable retries   0
  variable inputs_ua {2.5 3.7}
}

# Threshold 4 from the held node: magnitudes in uA and node voltages of one
# sign, rising in magnitude. The node falls through the level at the trip,
# found between the two points around it, or beyond the ends from the two
# nearest, because the node moves linearly with the input.
proc trim::held_trip {magnitudes volts level} {
  if {[llength $magnitudes] != [llength $volts] || [llength $magnitudes] < 2} {
    error "held trip needs two equal lists of at least two points"
  }
  foreach value [concat $magnitudes $volts] {
    if {![string is double -strict $value] || [catch {expr {abs($value)}}]} {
      error "held trip on a value that is no number: $value"
    }
  }
  for {set i 1} {$i < [llength $volts]} {incr i} {
    if {[lindex $volts $i] >= [lindex $volts [expr {$i - 1}]] || [lindex $magnitudes $i] <= [lindex $magnitudes [expr {$i - 1}]]} {
      error "held node does not fall as the input rises: $volts"
    }
  }
  set last [expr {[llength $volts] - 1}]
  set i 1
  while {$i < $last && [lindex $volts $i] > $level} {
    incr i
  }
  set x0 [lindex $magnitudes [expr {$i - 1}]]
  set x1 [lindex $magnitudes $i]
  set y0 [lindex $volts [expr {$i - 1}]]
  set y1 [lindex $volts $i]
  return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

# The code that the rule of cloq_trim finds for a mid-scale trip, through
# measure::sar_search on the codes of the DAC law.
proc trim::code_for {trip} {
  if {![string is double -strict $trip] || [catch {expr {$trip > 0}} positive] || !$positive} {
    error "bad mid-scale trip: $trip"
  }
  return [measure::sar_search [list apply {{trip code} {
    expr {3.0 >= $trip * (0.84 + 0.01 * $code) ? 1 : 0}
  }} $trip]]
}

# 2 x TRIM + HALF = code+ + code- + 1
proc trim::combine {code_pos code_neg} {
  foreach code [list $code_pos $code_neg] {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
      error "bad search code: $code"
    }
  }
  set sum [expr {$code_pos + $code_neg + 1}]
  return [list [expr {$sum >> 1}] [expr {$sum & 1}]]
}

# both searches, at 27 C and 1.2 V with the corner's process and mismatch
# Returns TRIM, HALF, the two codes and the two mid-scale trips. When the
# first operating point is out of reach of every stepping, as at one
# mismatch sample, the search runs once more on inputs 0.2% higher and
# reads its trips from the inputs it used.
proc trim::search {} {
  variable inputs_ua
  variable points
  variable retries 0
  set vdd 1.2
  set level [expr {$vdd / 2.0}]
  set dir [spice::env SIGNOFF_DIR]
  set deck [list apply {{vdd level magnitudes} {
    set currents [lmap value $magnitudes {expr {$value * 1e-6}}]
    lassign [sweep::held_path [concat $currents [lmap value $currents {expr {-$value}}]]] order
    set count [llength $order]
    return [join [list \
      [fixture::supplies $vdd] \
      [fixture::swept_source $order] \
      [fixture::clamps [lrepeat $count $sweep::clamp_conductance] [lrepeat $count $level]] \
      [fixture::trim_pins 16 0 $vdd] \
      [fixture::macro] \
      ".option klu" \
      ".control" \
      "dc VCTL 0 [expr {$count - 1}] 1" \
      "wrdata mid_scale v(xdut.sum4)" \
      ".endc" \
    ] \n]
  }} $vdd $level]
  lassign [spice::run_shifted search [spice::header 27 $vdd] $deck $inputs_ua] magnitudes retries
  set currents [lmap value $magnitudes {expr {$value * 1e-6}}]
  lassign [sweep::held_path [concat $currents [lmap value $currents {expr {-$value}}]]] order places
  set count [llength $order]
  set points $count

  set rows [measure::read_table [file join $dir mid_scale]]
  if {[llength $rows] != $count} {
    error "search sweep has [llength $rows] points, not $count"
  }
  set volts {}
  foreach place $places {
    set row [lindex $rows $place]
    if {[llength $row] != 2} {
      error "search sweep row of [llength $row] fields"
    }
    lappend volts [lindex $row 1]
  }
  set size [llength $magnitudes]
  set trips [list \
    [held_trip $magnitudes [lrange $volts 0 [expr {$size - 1}]] $level] \
    [held_trip $magnitudes [lrange $volts $size end] $level] \
  ]
  set codes [lmap trip $trips {code_for $trip}]
  return [concat [combine {*}$codes] $codes $trips]
}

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
# The window of threshold 4 at mid-scale steps 1% over 2.56 to 3.62 uA,
# which holds every trip for which the search does not end at code 0 or 31.
namespace eval trim {
  variable centre_ua 3.09
  variable factors   [sweep::window_factors 0.17 0.01 {}]
}

# top level with a probe in series with fan-out output 4
proc trim::probed_top {path} {
  set text [spice::slurp [file join $spice::root cells cloq.spice]]
  set count [regsub -line {^(XFAN\s.*\s)sum4(\s)} $text {\1sum4_fan\2} text]
  if {$count != 1} {
    error "fan-out output 4 found $count times in the top level"
  }
  if {![regsub -line {^\.ends cloq\s*$} $text "VPROBE4 sum4 sum4_fan 0\n.ends cloq" text]} {
    error "top level has no .ends cloq"
  }
  spice::spit $path $text
}

# Threshold 4 of one window from the probe current at the two points around
# the trip. Below it the fan-out output is saturated and carries its ratio
# times the input; above it the ladder branch is saturated and carries its
# own current. rows hold {ctl above_n4 ctl probe}; returns the trip in uA, or
# below or above where the trip lies outside the window.
proc trim::mid_scale_trip {rows currents range vdd} {
  lassign $range first last
  if {[lindex $rows $first 1] < $vdd / 2.0} {
    return below
  }
  for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
    if {[lindex $rows $i 1] < $vdd / 2.0} {
      set input [expr {abs([lindex $currents [expr {$i - 1}]])}]
      set copied [lindex $rows [expr {$i - 1}] 3]
      set branch [lindex $rows $i 3]
      if {$copied <= 0 || $branch <= 0} {
        error "probe current of the wrong sign at the trip: $copied, $branch"
      }
      return [expr {$branch / ($copied / $input) * 1e6}]
    }
  }
  return above
}

# The code that the rule of cloq_trim finds for a mid-scale trip, through
# measure::sar_search on the codes of the DAC law.
proc trim::code_for {trip} {
  switch -- $trip {
    below   {return 31}
    above   {return 0}
  }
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
# Returns TRIM, HALF, the two codes and the two mid-scale trips.
proc trim::search {} {
  variable centre_ua
  variable factors
  set vdd 1.2
  set dir [spice::env SIGNOFF_DIR]
  lassign [sweep::window_currents [list $centre_ua -$centre_ua] $factors] currents ranges
  set lines [list \
    [fixture::supplies $vdd] \
    [fixture::swept_source $currents] \
    [fixture::trim_pins 16 0 $vdd] \
    [fixture::macro] \
    ".option klu noopiter" \
    ".control" \
    "dc VCTL 0 [expr {[llength $currents] - 1}] 1" \
    "wrdata mid_scale v(xdut.above_n4) i(v.xdut.vprobe4)" \
    ".endc" \
  ]

  set saved_top $spice::top
  set spice::top [file join $dir probed_top.spice]
  probed_top $spice::top
  set status [catch {spice::run search [spice::header 27 $vdd] [join $lines \n]} message]
  set spice::top $saved_top
  if {$status} {
    error $message
  }

  set rows [measure::read_table [file join $dir mid_scale]]
  if {[llength $rows] != [llength $currents]} {
    error "search sweep has [llength $rows] points, not [llength $currents]"
  }
  foreach row $rows {
    if {[llength $row] != 4} {
      error "search sweep row of [llength $row] fields"
    }
  }
  set trips {}
  foreach range $ranges {
    lappend trips [mid_scale_trip $rows $currents $range $vdd]
  }
  set codes [lmap trip $trips {code_for $trip}]
  return [concat [combine {*}$codes] $codes $trips]
}

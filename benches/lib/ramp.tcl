#------------------------------------------------------------------------------
# ramp.tcl   exponential ramp of both signs for the system bench
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval ramp {
  variable gap 10e-6
}

# PWL points of a ramp of constant relative slope (per us) from start_ua to
# stop_ua, positive from start and then negative after a gap at zero, each
# sign in segments straight lines between points on the exponential. Returns
# the points and the duration of one sign.
proc ramp::points {start slope_per_us start_ua stop_ua segments} {
  variable gap
  foreach value [list $start $slope_per_us $start_ua $stop_ua] {
    if {![string is double -strict $value] || $value <= 0} {
      error "bad ramp setting: $value"
    }
  }
  if {![string is integer -strict $segments] || $segments < 1 || $stop_ua <= $start_ua} {
    error "bad ramp: $segments segments from $start_ua to $stop_ua uA"
  }
  set duration [expr {log($stop_ua / $start_ua) / $slope_per_us * 1e-6}]
  set points {0 0}
  foreach sign {1 -1} offset [list 0 [expr {$duration + $gap}]] {
    set begin [expr {$start + $offset}]
    for {set k 0} {$k <= $segments} {incr k} {
      set time [expr {$begin + $duration * $k / double($segments)}]
      set current [expr {$sign * $start_ua * exp($slope_per_us * ($time - $begin) * 1e6) * 1e-6}]
      lappend points $time $current
    }
    lappend points [expr {$begin + $duration + 20e-9}] 0
  }
  return [list $points $duration]
}

# Source current in uA at a time on either sign of the ramp, between the PWL
# points around it, so that the expected code follows the straight segments
# the source really takes.
proc ramp::current_ua {time points start duration} {
  variable gap
  foreach offset [list 0 [expr {$duration + $gap}]] {
    set begin [expr {$start + $offset}]
    if {$time < $begin || $time > $begin + $duration} continue
    set previous {}
    foreach {t1 i1} $points {
      if {$previous ne "" && $t1 >= $time} {
        lassign $previous t0 i0
        return [expr {($i0 + ($time - $t0) * ($i1 - $i0) / ($t1 - $t0)) * 1e6}]
      }
      set previous [list $t1 $i1]
    }
  }
  error "time $time is off the ramp"
}

#------------------------------------------------------------------------------
# ramp.test   exponential ramp of the system bench
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib ramp.tcl]

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# A ramp from 0.04 to 12.5 uA at 3% per us lasts ln(312.5) / 0.03 us.
test points-duration {the duration of one sign} -body {
  lassign [ramp::points 12e-6 0.03 0.04 12.5 25] points duration
  near $duration 191.4868e-6 1e-10
} -result 1
test points-ends {each sign runs from the start to the stop current} -body {
  lassign [ramp::points 12e-6 0.03 0.04 12.5 25] points duration
  list [lmap value [lrange $points 2 3] {format %.4g $value}] [format %.4g [lindex $points 53]] [lindex $points 55] [format %.4g [lindex $points 57]] \
    [near [lindex $points 56] [expr {12e-6 + $duration + 10e-6}] 1e-12] [format %.4g [lindex $points end-2]] [llength $points]
} -result {{1.2e-05 4e-08} 1.25e-05 0 -4e-08 1 -1.25e-05 110}
test current-on-points {the current at a segment's end is the exponential} -body {
  lassign [ramp::points 12e-6 0.03 0.04 12.5 4] points duration
  set time [expr {12e-6 + $duration / 4}]
  near [ramp::current_ua $time $points 12e-6 $duration] [expr {0.04 * exp(0.03 * $duration / 4 * 1e6)}] 1e-9
} -result 1
test current-between {between points the current follows the straight segment} -body {
  lassign [ramp::points 12e-6 0.03 0.04 12.5 1] points duration
  list [near [ramp::current_ua [expr {12e-6 + $duration / 2}] $points 12e-6 $duration] 6.27 1e-9] \
    [near [ramp::current_ua [expr {22e-6 + 1.5 * $duration}] $points 12e-6 $duration] -6.27 1e-9]
} -result {1 1}
test current-off {a time between the signs is off the ramp} -body {
  lassign [ramp::points 12e-6 0.03 0.04 12.5 25] points duration
  ramp::current_ua [expr {12e-6 + $duration + 5e-6}] $points 12e-6 $duration
} -returnCodes error -match glob -result {time * is off the ramp}
test points-garbled {a ramp that falls, has no segment or no slope fails} -body {
  list [catch {ramp::points 12e-6 0.03 12.5 0.04 25}] [catch {ramp::points 12e-6 0.03 0.04 12.5 0}] \
    [catch {ramp::points 12e-6 x 0.04 12.5 25}]
} -result {1 1 1}

cleanupTests

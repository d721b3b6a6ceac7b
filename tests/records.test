#------------------------------------------------------------------------------
# records.test   known answers for the model's records
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure spice sweep trim records} {
  source [file join $root benches lib $library.tcl]
}

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}
set nominal [concat $measure::thresholds_ua $measure::thresholds_ua]

test relative-known {a trip 2% high on one sign and 3% low on the other} -body {
  set trips $nominal
  lset trips 2 [expr {1.75 * 1.02}]
  lset trips 9 [expr {1.75 * 0.97}]
  set errors [records::relative_pct $trips]
  list [near [lindex $errors 2] 2.0 1e-9] [near [lindex $errors 9] -3.0 1e-9] [near [lindex $errors 0] 0.0 1e-9]
} -result {1 1 1}
test relative-count {a list short of 14 trips fails} -body {
  records::relative_pct [lrange $nominal 1 end]
} -returnCodes error -match glob -result {*14 trips*}
test relative-garbled {a trip that is no number fails} -body {
  records::relative_pct [lreplace $nominal 4 4 nan]
} -returnCodes error -match glob -result {bad trip*}

test statistics-known {mean, sample sigma and the ends} -body {
  lassign [records::statistics {1.0 2.0 3.0 6.0}] mean sigma low high
  list $mean [near $sigma [expr {sqrt(14.0 / 3.0)}] 1e-12] $low $high
} -result {3.0 1 1.0 6.0}
test statistics-empty {no values fail} -body {
  records::statistics {}
} -returnCodes error -match glob -result {*no values*}

test worst-orders {the largest magnitude in either order and of either sign} -body {
  list [records::worst {1.5 -3.25 2.0}] [records::worst {2.0 -3.25 1.5}] [records::worst {-0.5 0.75}]
} -result {3.25 3.25 0.75}

test calibrate-known {threshold 4 3% low on one sign and 1% high on the other} -body {
  set middle $nominal
  lset middle 3 [expr {3.0 * 0.97}]
  lset middle 10 [expr {3.0 * 1.01}]
  records::calibrate $middle
} -result {17 1 19 15}
test calibrate-signs {the codes follow their own sign} -body {
  set middle $nominal
  lset middle 3 [expr {3.0 * 1.01}]
  lset middle 10 [expr {3.0 * 0.97}]
  lrange [records::calibrate $middle] 2 3
} -result {15 19}
test calibrate-count {a calibration without 14 trips fails} -body {
  records::calibrate {3.0 3.0}
} -returnCodes error -match glob -result {*14 trips*}

test run-values {figures of a run log, and a missing log fails} -body {
  set folder [file join $root build tests run_values]
  file mkdir $folder
  set channel [open [file join $folder command.log] w]
  puts $channel "trim_code = 18\ntrip_pos1_ua = 0.49625"
  close $channel
  set values [records::run_values $folder]
  list [dict get $values trim_code] [dict get $values trip_pos1_ua] \
    [catch {records::run_values [file join $root build tests nothing]} message] [string match {missing run log*} $message]
} -cleanup {
  file delete -force $folder
} -result {18 0.49625 1 1}

cleanupTests

#------------------------------------------------------------------------------
# steps.test   step and reversal schedule of the decision bench
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure steps} {
  source [file join $root benches lib $library.tcl]
}

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}
set table {2.0 3e-6 5.0 4e-6 10.0 6e-6}

# idle
test idle-bounds {a step's idle follows the magnitude of the step before} -body {
  lmap magnitude {0.55 2.0 2.1 4.95 9.9} {steps::idle_after $magnitude $table}
} -result {3e-6 3e-6 4e-6 4e-6 6e-6}
test idle-beyond {a step beyond the table fails} -body {
  steps::idle_after 12.0 $table
} -returnCodes error -match glob -result {no idle for a step of 12.0 uA}
test idle-garbled {a table of odd length fails} -body {
  steps::idle_after 1.0 {2.0 3e-6 5.0}
} -returnCodes error -match glob -result {idle table of 3 entries}

# steps from zero
test from-zero-edges {each edge follows the return before it by its idle} -body {
  lassign [steps::from_zero {0.55 -9.9 1.1} 12e-6 4e-6 $table] points schedule end
  list [lmap step $schedule {format %.3g [lindex $step 0]}] [lmap step $schedule {lindex $step 1}] [format %.3g $end]
} -result {{1.2e-05 1.9e-05 2.9e-05} {0.55 -9.9 1.1} 3.3e-05}
test from-zero-points {a step rises in 20 ns, holds, and falls back to zero} -body {
  lassign [steps::from_zero {-9.9} 12e-6 4e-6 $table] points
  lmap value $points {format %.4g $value}
} -result {0 0 1.2e-05 0 1.202e-05 -9.9e-06 1.6e-05 -9.9e-06 1.602e-05 0}
test from-zero-garbled {a level of zero or no number fails} -body {
  list [catch {steps::from_zero {1.1 0} 12e-6 4e-6 $table} a] $a [catch {steps::from_zero {} 12e-6 4e-6 $table} b] $b
} -result {1 {bad step level: 0} 1 {no steps}}

# reversals
test reversal-chain {each level after the first is one reversal at its edge} -body {
  lassign [steps::reversals {3.3 -3.3 9.9} 100e-6 6e-6] points reversals end
  list [lmap reversal $reversals {list [format %.3g [lindex $reversal 0]] {*}[lrange $reversal 1 2]}] [format %.3g $end]
} -result {{{0.000106 3.3 -3.3} {0.000112 -3.3 9.9}} 0.000118}
test reversal-points {the levels follow each other with 20 ns edges} -body {
  lassign [steps::reversals {3.3 -9.9} 100e-6 6e-6] points
  lmap value $points {format %.5g $value}
} -result {0.0001 0 0.00010002 3.3e-06 0.000106 3.3e-06 0.00010602 -9.9e-06 0.000112 -9.9e-06}
test reversal-same-sign {two levels of one sign are no reversal} -body {
  steps::reversals {3.3 9.9} 100e-6 6e-6
} -returnCodes error -match glob -result {levels 3.3 and 9.9 do not reverse}
test reversal-short {a single level fails} -body {
  steps::reversals {3.3} 100e-6 6e-6
} -returnCodes error -match glob -result {reversals need two levels or more}

# labels and readings
test label {levels are named by sign and whole microamperes} -body {
  lmap level {3.3 -3.3 9.9 -9.9} {steps::label $level}
} -result {pos3 neg3 pos9 neg9}
test readings-right {the right code and sign of either polarity} -body {
  list [steps::wrong_readings 3.3 4 1] [steps::wrong_readings -9.9 7 0]
} -result {0 0}
test readings-wrong {a wrong code, a wrong sign, or both} -body {
  list [steps::wrong_readings 3.3 3 1] [steps::wrong_readings 3.3 4 0] [steps::wrong_readings -9.9 0 1] \
    [steps::wrong_readings -3.3 4 1] [steps::wrong_readings 9.9 7 0]
} -result {1 1 2 1 1}
test readings-garbled {a reading out of range or no number fails} -body {
  list [catch {steps::wrong_readings 3.3 8 1}] [catch {steps::wrong_readings 3.3 4 x}] [catch {steps::wrong_readings nan 4 1}]
} -result {1 1 1}

cleanupTests

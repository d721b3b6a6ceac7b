#------------------------------------------------------------------------------
# model.test   known answers of the real-number model in Icarus
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
set build [file join $root build tests]
file mkdir $build

exec iverilog -g2012 -s model_transitions -o $build/model_transitions.vvp \
  $root/model/cloq_model.sv $root/benches/model_transitions.sv

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# nominal parameters with some replaced, written to a file
proc parameters {name changes} {
  global root build
  set channel [open $root/tests/cases/cloq_model_nominal.params r]
  set text [read $channel]
  close $channel
  foreach {key value} $changes {
    regsub -line "^$key = .*$" $text "$key = $value" text
  }
  set path [file join $build $name.params]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  return $path
}

proc transitions {path code half} {
  global build
  measure::read_values [exec vvp -n $build/model_transitions.vvp +cloq_params=$path +trim=$code +half=$half]
}

test model-nominal {nominal blocks at code 16 trip at the thresholds} -body {
  set values [transitions [parameters nominal {}] 16 0]
  list [near [dict get $values model_trip_pos1_ua] 0.5 1e-6] [near [dict get $values model_trip_neg7_ua] 9.0 1e-6]
} -result {1 1}
test model-dac {code 31 with HALF raises every trip by the DAC law} -body {
  set values [transitions [parameters nominal {}] 31 1]
  near [dict get $values model_trip_neg4_ua] [expr {3.0 * 1.155}] 1e-6
} -result 1
test model-sign-gain {a conveyor gain moves its own sign only} -body {
  set values [transitions [parameters gain {gain_pos 1.25}] 16 0]
  list [near [dict get $values model_trip_pos3_ua] [expr {1.75 / 1.25}] 1e-6] \
    [near [dict get $values model_trip_neg3_ua] 1.75 1e-6]
} -result {1 1}
test model-finger {an output one finger in eight short moves its threshold on both signs} -body {
  set values [transitions [parameters finger {ratio3 0.875}] 16 0]
  list [near [dict get $values model_trip_pos3_ua] 2.0 1e-6] [near [dict get $values model_trip_neg3_ua] 2.0 1e-6] \
    [near [dict get $values model_trip_pos4_ua] 3.0 1e-6]
} -result {1 1 1}
test model-zero {the zero-input current lowers every trip by itself} -body {
  set values [transitions [parameters zero {zero_current 20e-9}] 16 0]
  list [near [dict get $values model_trip_pos1_ua] 0.48 1e-6] [near [dict get $values model_trip_neg7_ua] 8.98 1e-6]
} -result {1 1}
test model-missing-file {a parameter file that is not there fails} -body {
  transitions [file join $build nothing.params] 16 0
} -returnCodes error -match glob -result {*cannot open*}
test model-garbled {a garbled parameter file fails} -body {
  set path [file join $build garbled.params]
  set channel [open $path w]
  puts $channel "gain_pos = 1\ngain_neg 1"
  close $channel
  transitions $path 16 0
} -returnCodes error -match glob -result {*garbled*}
test model-short {a file without every parameter fails} -body {
  set path [file join $build short.params]
  set channel [open $path w]
  puts $channel "gain_pos = 1\ngain_neg = 1"
  close $channel
  transitions $path 16 0
} -returnCodes error -match glob -result {*2 of the 19*}

test model-twice {a parameter given twice fails} -body {
  set path [file join $build twice.params]
  set channel [open $root/tests/cases/cloq_model_nominal.params r]
  set text [read $channel]
  close $channel
  set channel [open $path w]
  puts -nonewline $channel [string map {"ratio3 = 1\n" "ratio3 = 1\nratio3 = 0.9\n" "ratio4 = 1\n" ""} $text]
  close $channel
  transitions $path 16 0
} -returnCodes error -match glob -result {*ratio3 twice*}

cleanupTests

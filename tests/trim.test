#------------------------------------------------------------------------------
# trim.test   trim logic sequences in Icarus
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build tests]
file mkdir $build

test trim-sequences {both search orders, repeated sign, load, restart and reset} -body {
  exec iverilog -g2012 -s cloq_trim_tb -o $build/cloq_trim_tb.vvp \
    $root/rtl/cloq_trim.sv $root/tests/cases/cloq_trim_tb.sv
  set output [exec vvp -n $build/cloq_trim_tb.vvp]
  if {![regexp {checks = (\d+)} $output -> checks] || ![regexp {failures = (\d+)} $output -> failures]} {
    error "no check count in: $output"
  }
  list [expr {$checks >= 100}] $failures [regexp -all {FAIL} $output]
} -result {1 0 0}

cleanupTests

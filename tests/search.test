#------------------------------------------------------------------------------
# search.test   known answers for the bench's trim search
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure spice fixture sweep trim} {
  source [file join $root benches lib $library.tcl]
}

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# codes of the DAC law
test code-mid {a trip of 3.0 uA at mid-scale keeps code 16} -body {
  trim::code_for 3.0
} -result 16
test code-low-trip {a low trip needs more ladder current} -body {
  trim::code_for 2.9
} -result 19
test code-high-trip {a high trip needs less} -body {
  trim::code_for 3.2
} -result 9
test code-edge {a trip exactly on a code boundary keeps that code} -body {
  trim::code_for [expr {3.0 / 1.03}]
} -result 19
test code-rails {a trip outside the window rails the search} -body {
  list [trim::code_for below] [trim::code_for above]
} -result {31 0}
test code-garbled {a trip that is no number fails} -body {
  trim::code_for nan
} -returnCodes error -match glob -result {bad mid-scale trip*}

# combined code
test combine-odd {one code apart gives the lower code without the half step} -body {
  trim::combine 18 17
} -result {18 0}
test combine-even {equal codes give the half step} -body {
  list [trim::combine 18 18] [trim::combine 17 18]
} -result {{18 1} {18 0}}
test combine-ends {the ends of the range} -body {
  list [trim::combine 0 31] [trim::combine 31 31] [trim::combine 0 0]
} -result {{16 0} {31 1} {0 1}}
test combine-garbled {a code out of range fails} -body {
  trim::combine 32 4
} -returnCodes error -match glob -result {bad search code*}

# Mid-scale trip from the probe: the fan-out copies 0.98 of the input and the
# ladder branch carries 2.94 uA, so the trip is 3.0 uA, and ABOVE_N4 falls
# between 2.95 and 3.05 uA. Reading either current at the wrong point moves
# the answer to 2.95 or 3.05 uA.
proc window_rows {inputs trip_ua ratio branch_ua vdd} {
  set rows {}
  foreach input $inputs {
    set magnitude [expr {abs($input) * 1e6}]
    if {$magnitude < $trip_ua} {
      lappend rows [list 0 $vdd 0 [expr {$ratio * $magnitude * 1e-6}]]
    } else {
      lappend rows [list 0 0.0 0 [expr {$branch_ua * 1e-6}]]
    }
  }
  return $rows
}
set inputs {2.85e-6 2.95e-6 3.05e-6 3.15e-6}

test trip-known {the trip is the branch current over the copy ratio} -body {
  set rows [window_rows $inputs 3.0 0.98 2.94 1.2]
  near [trim::mid_scale_trip $rows $inputs {0 3} 1.2] 3.0 1e-9
} -result 1
test trip-negative {a negative window reads by magnitude} -body {
  set negative [lmap input $inputs {expr {-$input}}]
  set rows [window_rows $negative 3.1 1.02 3.162 1.2]
  near [trim::mid_scale_trip $rows $negative {0 3} 1.2] 3.1 1e-9
} -result 1
test trip-ratio-matters {a copy ratio above one lowers the trip} -body {
  set rows [window_rows $inputs 3.0 1.05 2.94 1.2]
  near [trim::mid_scale_trip $rows $inputs {0 3} 1.2] 2.8 1e-9
} -result 1
test trip-outside {a trip outside the window is named so} -body {
  list [trim::mid_scale_trip [window_rows $inputs 2.0 1.0 2.0 1.2] $inputs {0 3} 1.2] \
    [trim::mid_scale_trip [window_rows $inputs 4.0 1.0 4.0 1.2] $inputs {0 3} 1.2]
} -result {below above}
test trip-wrong-sign {a probe current of the wrong sign fails} -body {
  set rows [window_rows $inputs 3.0 0.98 -2.94 1.2]
  trim::mid_scale_trip $rows $inputs {0 3} 1.2
} -returnCodes error -match glob -result {probe current of the wrong sign*}

# drawn or schematic core
test core-extracted {a netlist without cloq_ladder holds the drawn core} -body {
  list [spice::core_extracted ".subckt cloq_ladder VDD VSS\n.ends cloq_ladder"] \
    [spice::core_extracted ".subckt cloq_core VDD VSS\nX1 a b c d sg13_lv_nmos\n.ends cloq_core"]
} -result {0 1}

# swept source
test swept-source {the source follows its table by sweep index} -body {
  set text [fixture::swept_source {1e-6 -2.5e-6}]
  list [regexp {I = pwl\(v\(ctl\), 0, 1e-06, 1, -2.5e-06\)} $text] [regexp -line {^RSIG\s+iin\s+vref\s+2meg$} $text]
} -result {1 1}

# probed top level
test probe-top {the probe sits between fan-out output 4 and the core} -body {
  set spice::root $root
  set ::env(SIGNOFF_DIR) [file join $root build tests]
  file mkdir $::env(SIGNOFF_DIR)
  set path [file join $::env(SIGNOFF_DIR) probed_top.spice]
  trim::probed_top $path
  set text [spice::slurp $path]
  list [regexp -line {^XFAN\s.*\ssum3 sum4_fan sum5\s} $text] [regexp -line {^VPROBE4 sum4 sum4_fan 0$} $text] \
    [regexp -line {^XCORE\s} $text]
} -result {1 1 1}

cleanupTests

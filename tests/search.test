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
test code-rails {a trip beyond the trim range rails the search} -body {
  list [trim::code_for 2.0] [trim::code_for 4.0]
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

# Mid-scale trip from the held node: the node sits 1 mV per uA of
# difference between branch and copy above the level, so with a branch of
# 2.94 uA and a copy ratio of 0.98 it passes 0.6 V at 3.0 uA. Reading the
# wrong pair of points, or the wrong direction, moves the answer.
proc held_volts {magnitudes ratio branch_ua level} {
  lmap magnitude $magnitudes {expr {$level + 1e-3 * ($branch_ua - $ratio * $magnitude)}}
}
set magnitudes {2.5 3.1 3.7}

test held-known {the trip is where the held node passes the level} -body {
  near [trim::held_trip $magnitudes [held_volts $magnitudes 0.98 2.94 0.6] 0.6] 3.0 1e-9
} -result 1
test held-ratio-matters {a copy ratio above one lowers the trip} -body {
  near [trim::held_trip $magnitudes [held_volts $magnitudes 1.05 2.94 0.6] 0.6] 2.8 1e-9
} -result 1
test held-outside {a trip beyond the points is found from the two nearest} -body {
  list [near [trim::held_trip $magnitudes [held_volts $magnitudes 1.0 2.2 0.6] 0.6] 2.2 1e-9] \
    [near [trim::held_trip $magnitudes [held_volts $magnitudes 1.0 4.0 0.6] 0.6] 4.0 1e-9]
} -result {1 1}
test held-level {the level given is the one crossed} -body {
  near [trim::held_trip $magnitudes [held_volts $magnitudes 1.0 3.2 0.66] 0.66] 3.2 1e-9
} -result 1
test held-rising {a node that rises with the input fails} -body {
  trim::held_trip $magnitudes [lreverse [held_volts $magnitudes 1.0 3.0 0.6]] 0.6
} -returnCodes error -match glob -result {held node does not fall*}
test held-garbled {unequal lists or a value that is no number fail} -body {
  list [catch {trim::held_trip {2.5 3.1} {0.6} 0.6} a] $a [catch {trim::held_trip {2.5 3.1} {0.6 nan} 0.6} b] $b
} -result {1 {held trip needs two equal lists of at least two points} 1 {held trip on a value that is no number: nan}}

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

test clamps {seven clamps follow their tables by sweep index} -body {
  set text [fixture::clamps {0.0 1e-3} {0.0 0.6}]
  list [regexp {BGCLAMP gclamp\s+0\s+V = pwl\(v\(ctl\), 0, 0, 1, 0.001\)} $text] \
    [regexp {BLCLAMP lclamp\s+0\s+V = pwl\(v\(ctl\), 0, 0, 1, 0.6\)} $text] \
    [llength [regexp -all -inline -line {^BCLAMP\d xdut\.sum\d 0 I = v\(gclamp\) \* \(v\(xdut\.sum\d\) - v\(lclamp\)\)$} $text]]
} -result {1 1 7}
test clamps-garbled {tables of unequal length fail} -body {
  fixture::clamps {0.0 1e-3} {0.6}
} -returnCodes error -match glob -result {clamp tables*}

cleanupTests

#------------------------------------------------------------------------------
# sweep.test   trip-point windows of the thresholds bench
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib sweep.tcl]

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

test factors-span {a trimmed window runs from 0.8 to 1.2 of its centre} -body {
  set f [sweep::window_factors]
  list [near [lindex $f 0] 0.8 1e-9] [near [lindex $f end] 1.2 1e-9] [llength $f]
} -result {1 1 23}

test factors-fine {0.5% steps within 3%} -body {
  set f [sweep::window_factors]
  set i [lsearch -real $f 1.0]
  list [near [expr {[lindex $f [expr {$i + 1}]] - [lindex $f $i]}] 0.005 1e-9] \
    [near [lindex $f [expr {$i - 6}]] 0.97 1e-9] [near [lindex $f [expr {$i + 6}]] 1.03 1e-9]
} -result {1 1 1}

test factors-rising {every window rises, outer points included} -body {
  set f [sweep::window_factors 0.02 0.01 {0.1 0.05}]
  list $f [expr {[lsort -real $f] eq $f}]
} -result {{0.9 0.95 0.98 0.99 1.0 1.01 1.02 1.05 1.1} 1}

test factors-plain {a window with no outer points} -body {
  llength [sweep::window_factors 0.08 0.01 {}]
} -result 17

test factors-garbled {a step larger than the span fails} -body {
  sweep::window_factors 0.01 0.02 {}
} -returnCodes error -match glob -result {bad window*}

test factors-inside {an outer point inside the span fails} -body {
  sweep::window_factors 0.03 0.01 {0.02}
} -returnCodes error -match glob -result {outer offset*}

test windows-one {a window of 3 uA holds 3 uA and runs upward} -body {
  lassign [sweep::window_currents {3.0}] currents ranges
  lassign [lindex $ranges 0] first last
  set slice [lrange $currents $first $last]
  list [expr {[lsearch -real $slice 3e-6] >= 0}] [expr {[lindex $slice 0] < [lindex $slice end]}] [near [lindex $slice 0] 2.4e-6 1e-12]
} -result {1 1 1}

test windows-negative {a negative window runs outward in magnitude} -body {
  lassign [sweep::window_currents {-0.5}] currents ranges
  list [near [lindex $currents 0] -0.4e-6 1e-13] [near [lindex $currents end] -0.6e-6 1e-13]
} -result {1 1}

test windows-fill {filling points between windows of one sign stay 4% apart} -body {
  lassign [sweep::window_currents {0.5 9.0}] currents ranges
  lassign [lindex $ranges 0] - last
  lassign [lindex $ranges 1] first -
  set worst 0.0
  for {set i $last} {$i < $first} {incr i} {
    set worst [expr {max($worst, [lindex $currents [expr {$i + 1}]] / [lindex $currents $i])}]
  }
  expr {$worst <= 1.0401}
} -result 1

test windows-sign-change {no filling across zero, and the negative run starts afresh} -body {
  lassign [sweep::window_currents {9.0 -0.5}] currents ranges
  lassign [lindex $ranges 1] first last
  list [expr {[lindex $currents [expr {$first - 1}]] > 0}] [near [lindex $currents $first] -0.4e-6 1e-13] \
    [expr {$last == [llength $currents] - 1}]
} -result {1 1 1}

test windows-overlap {overlapping windows merge into one rising run} -body {
  lassign [sweep::window_currents {4.5 6.0}] currents ranges
  set rising 1
  for {set i 1} {$i < [llength $currents]} {incr i} {
    set ratio [expr {[lindex $currents $i] / [lindex $currents [expr {$i - 1}]]}]
    if {$ratio <= 1.0 || $ratio > 1.0401} {set rising 0}
  }
  lassign [lindex $ranges 0] first0 last0
  lassign [lindex $ranges 1] first1 last1
  list $rising [near [lindex $currents $last0] 5.4e-6 1e-12] [near [lindex $currents $first1] 4.8e-6 1e-12] \
    [expr {$first1 < $last0}]
} -result {1 1 1 1}

test windows-own-factors {a window takes the factors given, filled to 4%} -body {
  lassign [sweep::window_currents {-2.0} {0.9 1.0 1.1}] currents ranges
  list [near [lindex $currents 0] -1.8e-6 1e-13] [near [lindex $currents end] -2.2e-6 1e-13] \
    [expr {[lsearch -real $currents -2e-6] >= 0}] [expr {[lindex $ranges 0] eq [list 0 [expr {[llength $currents] - 1}]]}]
} -result {1 1 1 1}

test windows-garbled {a centre of zero fails} -body {
  sweep::window_currents {1.0 0}
} -returnCodes error -match glob -result {bad window centre*}

cleanupTests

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
} -result {1 1 31}

test factors-fine {0.5% steps within 2%, then 1% steps to 7%} -body {
  set f [sweep::window_factors]
  set i [lsearch -real $f 1.0]
  list [near [expr {[lindex $f [expr {$i + 1}]] - [lindex $f $i]}] 0.005 1e-9] \
    [near [lindex $f [expr {$i - 4}]] 0.98 1e-9] [near [lindex $f [expr {$i + 4}]] 1.02 1e-9] \
    [near [lindex $f [expr {$i + 7}]] 1.05 1e-9] [near [lindex $f [expr {$i - 7}]] 0.95 1e-9] \
    [near [lindex $f [expr {$i + 9}]] 1.07 1e-9] [near [lindex $f [expr {$i + 10}]] 1.085 1e-9]
} -result {1 1 1 1 1 1 1}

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

test windows-fill {filling points between windows of one sign stay 10% apart} -body {
  lassign [sweep::window_currents {0.5 9.0}] currents ranges
  lassign [lindex $ranges 0] - last
  lassign [lindex $ranges 1] first -
  set worst 0.0
  for {set i $last} {$i < $first} {incr i} {
    set worst [expr {max($worst, [lindex $currents [expr {$i + 1}]] / [lindex $currents $i])}]
  }
  list [expr {$worst <= 1.1001}] [expr {$worst > 1.05}]
} -result {1 1}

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
    if {$ratio <= 1.0 || $ratio > 1.1001} {set rising 0}
  }
  lassign [lindex $ranges 0] first0 last0
  lassign [lindex $ranges 1] first1 last1
  list $rising [near [lindex $currents $last0] 5.4e-6 1e-12] [near [lindex $currents $first1] 4.8e-6 1e-12] \
    [expr {$first1 < $last0}]
} -result {1 1 1 1}

test windows-own-factors {a window takes the factors given, filled to 10%} -body {
  lassign [sweep::window_currents {-2.0} {0.9 1.0 1.1}] currents ranges
  list [near [lindex $currents 0] -1.8e-6 1e-13] [near [lindex $currents end] -2.2e-6 1e-13] \
    [expr {[lsearch -real $currents -2e-6] >= 0}] [expr {[lindex $ranges 0] eq [list 0 [expr {[llength $currents] - 1}]]}]
} -result {1 1 1 1}

test windows-garbled {a centre of zero fails} -body {
  sweep::window_currents {1.0 0}
} -returnCodes error -match glob -result {bad window centre*}

# paths through zero
test held-path {a held path joins the signs through zero in steps of at most 1.7} -body {
  lassign [sweep::held_path {2.5e-6 3.7e-6 -2.5e-6 -3.7e-6}] order places
  set back [lmap place $places {lindex $order $place}]
  set worst 0.0
  foreach a [lrange $order 1 end-2] b [lrange $order 2 end-1] {
    if {$a != 0 && $b != 0} {
      set worst [expr {max($worst, max($a / $b, $b / $a))}]
    }
  }
  list $back [lrange $order 0 1] [near [lindex $order 2] [expr {3.7e-6 / 1.7}] 1e-15] [expr {[lsearch -real $order 0.0] > 1}] \
    [expr {$worst <= 1.7 + 1e-9}] [expr {$worst > 1.6}] [expr {abs([lindex $order end-2]) < 2.5e-6}]
} -result {{2.5e-6 3.7e-6 -2.5e-6 -3.7e-6} {2.5e-6 3.7e-6} 1 1 1 1 1}

test held-path-one-sign {one sign needs no bridge} -body {
  sweep::held_path {-1e-6 -2e-6}
} -result {{-1e-6 -2e-6} {0 1}}

test clamped-path {clamps start held, engage at the top, hold across zero and release at the start} -body {
  lassign [sweep::clamped_path {1e-6 2e-6 -1e-6 -2e-6} 0.6] order conductances levels places
  set back [lmap place $places {lindex $order $place}]
  set read [lmap place $places {lindex $conductances $place}]
  lassign $places p0 p1 p2 p3
  set start [lrange $conductances 0 [expr {$p0 - 1}]]
  set between [lrange $conductances [expr {$p1 + 1}] [expr {$p2 - 1}]]
  set held [lsearch -all -real $between 1e-3]
  set engage [lrange $between 0 [expr {[lindex $held 0] - 1}]]
  set release [lrange $between [expr {[lindex $held end] + 1}] end]
  set zero [lsearch -real $order 0.0]
  list $back $read [lindex $start 0] [expr {[lsort -real -decreasing $start] eq $start}] [expr {[lindex $start end] < 1e-7}] \
    [lsort -unique [lrange $order 0 $p0]] [expr {[lsort -real $engage] eq $engage}] \
    [expr {[lsort -real -decreasing $release] eq $release}] [expr {[lindex $release end] < 1e-7}] \
    [lindex $order [expr {$p1 + 1 + [lindex $held 0]}]] [near [lindex $levels [expr {$p1 + 1 + [lindex $held 0]}]] 0.0 1e-12] \
    [near [lindex $levels [expr {$p2 - 1}]] 0.6 1e-12] [expr {$zero > $p1 && $zero < $p2}] [lindex $order [expr {$p2 - 1}]]
} -result {{1e-6 2e-6 -1e-6 -2e-6} {0.0 0.0 0.0 0.0} 1e-3 1 1 1e-6 1 1 1 2e-6 1 1 1 -1e-6}

test clamped-path-level-steps {the level moves in steps of at most 0.15 V while the clamps engage} -body {
  lassign [sweep::clamped_path {1e-6 -1e-6} 0.66] order conductances levels places
  set worst 0.0
  set first [expr {[lindex $places 0] + 1}]
  for {set i $first} {$i < [lindex $places 1] - 1} {incr i} {
    set worst [expr {max($worst, abs([lindex $levels [expr {$i + 1}]] - [lindex $levels $i]))}]
  }
  list [expr {$worst <= 0.15 + 1e-12}] [expr {$worst > 0.1}] [near [lindex $levels [expr {[lindex $places 1] - 1}]] 0.66 1e-12]
} -result {1 1 1}

test clamped-path-garbled {a bad level, a zero current or a third sign fails} -body {
  list [catch {sweep::clamped_path {1e-6 -1e-6} 0} a] $a [catch {sweep::clamped_path {1e-6 0} 0.6} b] $b \
    [catch {sweep::held_path {1e-6 -1e-6 1e-6}} c] $c [catch {sweep::held_path {}} d] $d
} -result {1 {bad clamp level: 0} 1 {bad sweep current: 0} 1 {sweep currents change sign more than once} 1 {no sweep currents}}

cleanupTests

#------------------------------------------------------------------------------
# measure.test   known answers for the bench measurements
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# crossings
set xs {}; set ys {}
for {set i 0} {$i <= 10} {incr i} {
  lappend xs $i
  lappend ys [expr {1.2 - 0.1 * $i}]
}
test crossing-fall {falling line crosses 0.6 at 6} -body {
  near [measure::crossing $xs $ys 0.6 fall] 6.0 1e-9
} -result 1
test crossing-interpolates {between samples} -body {
  near [measure::crossing $xs $ys 0.65 fall] 5.5 1e-9
} -result 1
test crossing-wrong-edge {a rise on a falling line is an error} -body {
  measure::crossing $xs $ys 0.6 rise
} -returnCodes error -match glob -result {no rise crossing*}
test crossing-rise {mirror image} -body {
  near [measure::crossing $xs [lreverse $ys] 0.6 rise] 4.0 1e-9
} -result 1
test crossing-short {unequal lists fail} -body {
  measure::crossing {1 2 3} {1 2} 0.5 fall
} -returnCodes error -match glob -result {crossing needs*}

# worst error
test worst-order-a {worst of unequal errors} -body {
  near [measure::worst_error_pct {1.01 2.0 2.9} {1 2 3}] 3.3333333 1e-6
} -result 1
test worst-order-b {same worst in the other order} -body {
  near [measure::worst_error_pct {2.9 2.0 1.01} {3 2 1}] 3.3333333 1e-6
} -result 1
test worst-sign {a low reading counts like a high one} -body {
  near [measure::worst_error_pct {0.98} {1}] 2.0 1e-9
} -result 1
test worst-empty {no data fails} -body {
  measure::worst_error_pct {} {}
} -returnCodes error -match glob -result {*non-empty*}

# trim search
proc probe_below {limit code} {expr {$code <= $limit ? 1 : 0}}
test sar-21 {finds the largest code still reading above} -body {
  measure::sar_search {probe_below 21}
} -result 21
test sar-10 {another answer} -body {
  measure::sar_search {probe_below 10}
} -result 10
test sar-top {always above gives 31} -body {
  measure::sar_search {probe_below 99}
} -result 31
test sar-bottom {never above gives 0} -body {
  measure::sar_search {probe_below -1}
} -result 0
test sar-garbled {a probe answer other than 0 or 1 fails} -body {
  measure::sar_search {apply {{code} {return 0.5}}}
} -returnCodes error -match glob -result {probe returned*}

# phase margin on a two-pole loop with a known answer
proc two_pole {gain f1 f2} {
  set freqs {}; set mags {}; set phases {}
  for {set k 0} {$k <= 400} {incr k} {
    set f [expr {pow(10.0, $k / 40.0)}]
    set a [expr {$f / $f1}]
    set b [expr {$f / $f2}]
    lappend freqs $f
    lappend mags [expr {$gain / sqrt((1 + $a * $a) * (1 + $b * $b))}]
    set phase [expr {-(atan($a) + atan($b)) * 180.0 / acos(-1)}]
    lappend phases [expr {$phase > -180 ? $phase : $phase + 360}]
  }
  return [list $freqs $mags $phases]
}
proc exact_margin {gain f1 f2} {
  set low 1.0; set high 1e10
  for {set i 0} {$i < 200} {incr i} {
    set f [expr {sqrt($low * $high)}]
    set m [expr {$gain / sqrt((1 + ($f/$f1)**2) * (1 + ($f/$f2)**2))}]
    if {$m > 1} {set low $f} else {set high $f}
  }
  return [expr {180.0 - (atan($f / $f1) + atan($f / $f2)) * 180.0 / acos(-1)}]
}
test pm-two-pole-52 {margin of 100/(1+s/1k)(1+s/100k)} -body {
  lassign [two_pole 100.0 1e3 1e5] f m p
  near [measure::phase_margin $f $m $p] [exact_margin 100.0 1e3 1e5] 0.5
} -result 1
test pm-two-pole-low {a low margin is not reported as a high one} -body {
  lassign [two_pole 1000.0 1e3 1e4] f m p
  set margin [measure::phase_margin $f $m $p]
  list [near $margin [exact_margin 1000.0 1e3 1e4] 0.5] [expr {$margin < 20}]
} -result {1 1}
test pm-above-unity {a loop still above unity at the top fails} -body {
  measure::phase_margin {1 10 100} {50 20 2} {0 -90 -170}
} -result -180.0
test pm-below-unity {a loop below unity at the lowest frequency fails} -body {
  list [measure::phase_margin {1 10 100} {0.5 0.4 0.1} {0 -10 -45}] \
    [string match {gain*below unity} [measure::loop_fault {1 10 100} {0.5 0.4 0.1} {0 -10 -45}]]
} -result {-180.0 1}

# A break at the gate of a diode-connected device: the gain is tiny at low
# frequency and peaks above unity where the phase passes 180.
test pm-closed-elsewhere {a peak above unity from a low start fails} -body {
  measure::phase_margin {1e3 1e4 1e5 3e5 1e6 1e7} {0.003 0.03 1.2 2.6 0.8 0.05} {85 80 10 -180 -220 -260}
} -result -180.0

# An inverted loop, -A / (1 + s/1k) with A = 100: -180 degrees at low
# frequency, and a single pole that would read 84 degrees if its sense were
# ignored.
proc inverted {gain f1} {
  set freqs {}; set mags {}; set phases {}
  for {set k 0} {$k <= 400} {incr k} {
    set f [expr {pow(10.0, $k / 40.0)}]
    set a [expr {$f / $f1}]
    lappend freqs $f
    lappend mags [expr {$gain / sqrt(1 + $a * $a)}]
    lappend phases [expr {180.0 - atan($a) * 180.0 / acos(-1)}]
  }
  return [list $freqs $mags $phases]
}
test pm-inverted {an inverted loop fails} -body {
  lassign [inverted 100.0 1e3] f m p
  list [measure::phase_margin $f $m $p] [string match {phase*} [measure::loop_fault $f $m $p]]
} -result {-180.0 1}
test pm-inverted-negative {the same loop written from -180 fails too} -body {
  lassign [inverted 100.0 1e3] f m p
  measure::phase_margin $f $m [lmap x $p {expr {$x - 360.0}}]
} -result -180.0

# An open-loop right-half-plane pole, A / (s/p - 1) with A = 2686 and
# p = 10 Hz: the return ratio is -2686 at 1 Hz and its phase rises from
# -180 towards -90 as the gain falls.
proc right_half {gain p} {
  set freqs {}; set mags {}; set phases {}
  for {set k 0} {$k <= 400} {incr k} {
    set f [expr {pow(10.0, $k / 40.0)}]
    set a [expr {$f / $p}]
    lappend freqs $f
    lappend mags [expr {$gain / sqrt(1 + $a * $a)}]
    lappend phases [expr {-180.0 + atan($a) * 180.0 / acos(-1)}]
  }
  return [list $freqs $mags $phases]
}
test pm-right-half-plane {a loop with a right-half-plane pole fails} -body {
  lassign [right_half 2686.0 10.0] f m p
  set phase_at_crossing [lindex $p [lsearch -bisect -decreasing -real $m 1.0]]
  list [measure::phase_margin $f $m $p] [expr {$phase_at_crossing > -95}]
} -result {-180.0 1}

test pm-integrator {a pole below the sweep still reads its margin} -body {
  lassign [two_pole 1e5 0.1 1e5] f m p
  near [measure::phase_margin $f $m $p] [exact_margin 1e5 0.1 1e5] 0.5
} -result 1
test pm-lead {a crossing with the phase ahead reads its distance from 180} -body {
  near [measure::phase_margin {1 10 100 1000} {4 2 0.9 0.1} {0 80 100 120}] 82.639 0.01
} -result 1
test pm-lag-past-180 {a lag past 180 at the crossing gives a negative margin} -body {
  near [measure::phase_margin {1 10 100 1000} {10 2 0.5 0.1} {-10 -175 -205 -210}] -10.0 1e-6
} -result 1
test pm-wrapped {a phase written in (-180, 180] is unwrapped} -body {
  near [measure::phase_margin {1 10 100 1000} {10 2 0.5 0.1} {-10 -175 155 150}] -10.0 1e-6
} -result 1
test pm-two-crossings-a {the worse of two crossings, worse one last} -body {
  measure::phase_margin {1 10 100 1e3 1e4 1e5} {3 2 0.5 2 0.5 0.1} {0 -30 -30 -150 -150 -170}
} -result 30.0
test pm-two-crossings-b {the worse of two crossings, worse one first} -body {
  measure::phase_margin {1 10 100 1e3 1e4 1e5} {3 2 0.5 2 0.5 0.1} {0 -150 -150 -30 -30 -40}
} -result 30.0
test pm-garbled {unequal lists fail} -body {
  measure::phase_margin {1 10} {5 0.1 0.01} {0 -90}
} -returnCodes error -match glob -result {phase_margin needs*}
test pm-garbled-value {a non-number fails} -body {
  measure::phase_margin {1 10 100} {5 nan 0.01} {0 -90 -120}
} -returnCodes error -match glob -result {garbled loop point*}
test pm-garbled-order {frequencies out of order fail} -body {
  measure::phase_margin {1 100 10} {5 0.5 0.01} {0 -90 -120}
} -returnCodes error -match glob -result {garbled loop point*}
test pm-missing {no points fail} -body {
  measure::phase_margin {} {} {}
} -returnCodes error -match glob -result {phase_margin needs*}

# worst margin
test worst-margin-a {smallest margin, smallest last} -body {
  measure::worst_margin {62.5 80.0 -180.0}
} -result -180.0
test worst-margin-b {smallest margin, smallest first} -body {
  measure::worst_margin {44.9 80.0 62.5}
} -result 44.9
test worst-margin-empty {no margins fail} -body {
  measure::worst_margin {}
} -returnCodes error -result {no loop margins}
test worst-margin-garbled {a non-number fails} -body {
  measure::worst_margin {45 abc}
} -returnCodes error -match glob -result {garbled margin*}

# kick on a held line: 40 mV down at 0.1 us, back within 1 mV by 0.6 us
set kick_times {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
set kick_levels {0.680 0.640 0.660 0.670 0.676 0.6785 0.6795 0.6800 0.6800}
test kick-known {peak and settling time} -body {
  lassign [measure::kick $kick_times $kick_levels 0.680 1e-3] peak settle
  list [near $peak 0.040 1e-9] [near $settle 0.5 1e-9]
} -result {1 1}
test kick-upward {a rise counts like a fall} -body {
  lassign [measure::kick $kick_times [lmap v $kick_levels {expr {1.36 - $v}}] 0.680 1e-3] peak settle
  list [near $peak 0.040 1e-9] [near $settle 0.5 1e-9]
} -result {1 1}
test kick-unsettled {a line still outside at the end returns the last time} -body {
  lindex [measure::kick {0 1 2} {0.68 0.60 0.62} 0.680 1e-3] 1
} -result 2
test kick-garbled {unequal lists fail} -body {
  measure::kick {0 1 2} {0.68 0.60} 0.680 1e-3
} -returnCodes error -match glob -result {kick needs two*}
test kick-missing-reference {a missing reference fails} -body {
  measure::kick {0 1 2} {0.68 0.60 0.62} {} 1e-3
} -returnCodes error -match glob -result {kick needs a reference*}

# expected code and ramp errors
test code-points {codes around each threshold} -body {
  lmap current {0.0 0.4 0.6 -1.2 2.0 3.3 -5 7 10 -12} {measure::expected_code $current}
} -result {0 0 1 2 3 4 5 6 7 7}
test guard {8% band around 3.0 uA} -body {
  list [measure::outside_guard 2.8 0.08] [measure::outside_guard 2.7 0.08] [measure::outside_guard -3.2 0.08]
} -result {0 1 0}
test ramp-clean {correct samples give no error} -body {
  measure::ramp_errors {{0.3 1 0} {-0.3 0 0} {2.0 1 3} {-10.0 0 7}} 0.08
} -result {0 4}
test ramp-wrong-code {one code and one sign wrong} -body {
  measure::ramp_errors {{0.3 1 1} {-2.0 1 3} {5.0 1 5} {0.01 0 0}} 0.08
} -result {2 4}
test ramp-guard-skipped {a wrong code inside a guard band is not counted} -body {
  measure::ramp_errors {{3.1 1 3} {2.0 1 3}} 0.08
} -result {0 1}
test ramp-garbled {a sample without a code fails} -body {
  measure::ramp_errors {{1.2 1}} 0.08
} -returnCodes error -match glob -result {garbled*}

# ngspice values
test values-read {name = number lines} -body {
  measure::read_values "foo = 1.5e-6\nbar=2\nnot a value line"
} -result {foo 1.5e-6 bar 2}
test values-failed {a failed measure voids the log} -body {
  measure::read_values "foo = 1\nmeas tran t1 failed!\n"
} -returnCodes error -match glob -result {ngspice reported*}
test values-garbled {a non-number fails} -body {
  measure::read_values "foo = abc"
} -returnCodes error -match glob -result {unparsed value*}
test values-missing {a missing value fails} -body {
  measure::require {foo 1} {foo bar}
} -returnCodes error -result {missing value: bar}
test bit-levels {logic levels} -body {
  list [measure::bit 1.1 1.2] [measure::bit 0.05 1.2]
} -result {1 0}
test bit-mid {a mid-rail node fails} -body {
  measure::bit 0.6 1.2
} -returnCodes error -match glob -result {*neither*}
test table-missing {a missing table fails} -body {
  measure::read_table /nonexistent/table.txt
} -returnCodes error -match glob -result {missing table*}

# ngspice writes the ASCII raw file of tests/cases/divider.sp, a DC sweep of
# V1 from 0 to 1 V over two equal resistors, a to x.b and x.b to ground.
set scratch [file join $root build tests]
file mkdir $scratch
file copy -force [file join $root tests cases divider.sp] $scratch
exec sh -c "cd '$scratch' && ngspice -b divider.sp > divider.log 2>&1"
set divider [file join $scratch divider.raw]

test raw-known {node voltages of a divider by point} -body {
  set raw [measure::read_raw $divider]
  list [dict keys $raw] [lmap v [dict get $raw v(x.b)] {format %.3f $v}] [format %.1e [lindex [dict get $raw i(v1)] end]]
} -result {{v(v-sweep) v(a) i(v1) v(x.b)} {0.000 0.250 0.500} -5.0e-04}
test raw-missing {a missing raw file fails} -body {
  measure::read_raw /nonexistent/run.raw
} -returnCodes error -match glob -result {missing raw file*}
test raw-short {a raw file cut short fails} -body {
  set channel [open $divider r]
  set text [string range [read $channel] 0 end-40]
  close $channel
  set path [file join $scratch short.raw]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  measure::read_raw $path
} -returnCodes error -match glob -result {*holds 14 numbers, not 15}
test raw-garbled {a raw file without its header fails} -body {
  set path [file join $scratch garbled.raw]
  set channel [open $path w]
  puts $channel "Values:\n 0\t1.0"
  close $channel
  measure::read_raw $path
} -returnCodes error -match glob -result {*no complete header}

cleanupTests

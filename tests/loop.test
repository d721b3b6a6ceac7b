#------------------------------------------------------------------------------
# loop.test   double injection on an RC loop with a known margin
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure spice loop} {
  source [file join $root benches lib $library.tcl]
}

# The loop: a transconductor gm with Ro and Co at x, then R1 and C1 back to
# its input. T(s) = gm Zx(s) / (1 + s R1 C1), Zx = Ro || 1/sCo || (R1 + 1/sC1).
proc analytic_margin {gm ro co r1 c1} {
  set pi [expr {acos(-1)}]
  set freqs {}; set mags {}; set phases {}
  for {set k 0} {$k <= 2000} {incr k} {
    set f [expr {pow(10.0, $k / 200.0)}]
    set w [expr {2 * $pi * $f}]
    # admittance at x: 1/Ro + jwCo + 1/(R1 + 1/jwC1)
    set zr $r1
    set zi [expr {-1.0 / ($w * $c1)}]
    set d [expr {$zr * $zr + $zi * $zi}]
    set yr [expr {1.0 / $ro + $zr / $d}]
    set yi [expr {$w * $co - $zi / $d}]
    set dy [expr {$yr * $yr + $yi * $yi}]
    set xr [expr {$yr / $dy}]
    set xi [expr {-$yi / $dy}]
    # divider 1 / (1 + jwR1C1)
    set a [expr {$w * $r1 * $c1}]
    set hr [expr {1.0 / (1 + $a * $a)}]
    set hi [expr {-$a / (1 + $a * $a)}]
    set tr [expr {$gm * ($xr * $hr - $xi * $hi)}]
    set ti [expr {$gm * ($xr * $hi + $xi * $hr)}]
    lappend freqs $f
    lappend mags [expr {hypot($tr, $ti)}]
    lappend phases [expr {atan2($ti, $tr) * 180 / $pi}]
  }
  return [measure::phase_margin $freqs $mags $phases]
}

proc simulated_margin {name gm ro co r1 c1} {
  global root
  set dir [file join $root build tests loop]
  file mkdir $dir
  set lines [list \
    "* rc loop $name" \
    "G1 x 0 n 0 $gm" \
    "RO x 0 $ro" \
    "CO x 0 $co" \
    [loop::probe x y] \
    "R1 y n $r1" \
    "C1 n 0 $c1" \
    ".control" \
    [loop::control "" x y $dir/$name.txt] \
    ".endc" \
    ".end" \
  ]
  spice::spit $dir/$name.sp [join $lines \n]
  exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"
  return [loop::margin $dir/$name.txt]
}

# The same loop as a subcircuit, opened by loop::break_netlist: either at
# the transconductor's input, or with its output split from the load. Each
# side keeps an impedance of its own, because an ideal source or an open
# node alone on one side of the probe leaves a run without a solution.
proc rc_cell {gm ro co r1 c1} {
  return [join [list \
    ".subckt rcloop" \
    "G1 x 0 n 0 $gm" \
    "RO x 0 $ro" \
    "CO x 0 $co" \
    "R1 x n $r1" \
    "C1 n 0 $c1" \
    "CG n 0 1f" \
    ".ends rcloop" \
  ] \n]
}

proc broken_margin {name side terminals node gm ro co r1 c1} {
  global root
  set dir [file join $root build tests loop]
  file mkdir $dir
  lassign [loop::break_netlist [rc_cell $gm $ro $co $r1 $c1] rcloop $node $name $side $terminals] cell driver load
  set control [loop::control x1. x1.$driver x1.$load $dir/$name.txt]
  set lines [list "* rc loop $name" $cell "X1 rcloop" ".control" \
    [string map [list vprobe vprobe_$name iprobe iprobe_$name] $control] ".endc" ".end"]
  spice::spit $dir/$name.sp [join $lines \n]
  exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"
  return [loop::margin $dir/$name.txt]
}

test loop-rc-a {margin of a well damped RC loop} -body {
  set expected [analytic_margin 1e-3 100e3 10e-12 10e3 100e-12]
  set measured [simulated_margin a 1e-3 100e3 10e-12 10e3 100e-12]
  list [expr {abs($measured - $expected) < 1.0}] [expr {$expected > 30 && $expected < 150}]
} -result {1 1}

test loop-rc-b {a poorly damped loop reads low} -body {
  set expected [analytic_margin 1e-2 1e6 10e-12 100e3 100e-12]
  set measured [simulated_margin b 1e-2 1e6 10e-12 100e3 100e-12]
  list [expr {abs($measured - $expected) < 1.0}] [expr {$expected < 30}]
} -result {1 1}

test loop-inverted {the same loop with its sense inverted fails} -body {
  simulated_margin inverted -1e-3 100e3 10e-12 10e3 100e-12
} -result -180.0

test loop-break-gate {a break at the transconductor's input} -body {
  set expected [analytic_margin 1e-3 100e3 10e-12 10e3 100e-12]
  set measured [broken_margin gate load {G1 3 CG 1} n 1e-3 100e3 10e-12 10e3 100e-12]
  expr {abs($measured - $expected) < 1.0}
} -result 1

test loop-break-drive {a split at the transconductor's output} -body {
  set expected [analytic_margin 1e-2 1e6 10e-12 100e3 100e-12]
  set measured [broken_margin drive drive {G1 1 RO 1} x 1e-2 1e6 10e-12 100e3 100e-12]
  expr {abs($measured - $expected) < 1.0}
} -result 1

# terminals chosen by a rule, as in a flat extracted netlist
proc gate_rule {fields} {
  switch -- [lindex $fields 0] {
    G1      {return 3}
    CG      {return 1}
    default {return {}}
  }
}

test loop-break-rule {a break by rule reads as the break by name} -body {
  set dir [file join $root build tests loop]
  file mkdir $dir
  lassign [loop::break_where [rc_cell 1e-3 100e3 10e-12 10e3 100e-12] rcloop n rule load gate_rule] cell driver load
  set control [loop::control x1. x1.$driver x1.$load $dir/rule.txt]
  spice::spit $dir/rule.sp [join [list "* rc loop rule" $cell "X1 rcloop" ".control" \
    [string map {vprobe vprobe_rule iprobe iprobe_rule} $control] ".endc" ".end"] \n]
  exec sh -c "cd '$dir' && ngspice -b rule.sp > rule.log 2>&1"
  expr {abs([loop::margin $dir/rule.txt] - [analytic_margin 1e-3 100e3 10e-12 10e3 100e-12]) < 1.0}
} -result 1

test loop-break-rule-empty {a rule that picks nothing fails} -body {
  loop::break_where [rc_cell 1e-3 1e5 1e-11 1e4 1e-10] rcloop n none load {apply {{fields} {return {}}}}
} -returnCodes error -result {no terminal of rcloop on n to break}

test loop-break-wrong-node {a terminal on another node fails} -body {
  loop::break_netlist [rc_cell 1e-3 1e5 1e-11 1e4 1e-10] rcloop x bad load {G1 3}
} -returnCodes error -match glob -result {rcloop G1 terminal 3 is n, not x}

test loop-break-missing {an instance that is not there fails} -body {
  loop::break_netlist [rc_cell 1e-3 1e5 1e-11 1e4 1e-10] rcloop x bad drive {G1 1 G9 1}
} -returnCodes error -match glob -result {instance G9 found 0 times*}

test loop-missing {a missing loop file fails} -body {
  loop::margin /nonexistent/loop.txt
} -returnCodes error -match glob -result {missing table*}

test loop-garbled {a garbled loop file fails} -body {
  set path [file join $root build tests loop garbled.txt]
  spice::spit $path "1 20 1 -0.5\n10 2 10 x\n"
  loop::margin $path
} -returnCodes error -match glob -result {garbled row*}

cleanupTests

#------------------------------------------------------------------------------
# blocks.test   known answers for the model's block parameters
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {measure spice fixture sweep blocks} {
  source [file join $root benches lib $library.tcl]
}

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# conveyor sweep points of a macro with the given gains, zero current and
# output ratios; ratio k holds at every level
proc conveyor_points {gain_pos gain_neg zero ratios} {
  set points {}
  foreach sign {1 -1} gain [list $gain_pos $gain_neg] {
    foreach t $measure::thresholds_ua {
      set input [expr {$sign * $t * 1e-6}]
      set iabs [expr {$gain * abs($input) + $zero}]
      lappend points [concat [list $input $iabs] [lmap ratio $ratios {expr {$ratio * $iabs}}]]
    }
  }
  lappend points [concat [list 0.0 $zero] [lmap ratio $ratios {expr {$ratio * $zero}}]]
  return $points
}

set ratios {1.01 0.99 1.002 0.998 1.0 0.97 1.03}

test conveyor-known {gains of each sign, zero current and ratios come back} -body {
  set result [blocks::conveyor_parameters [conveyor_points 1.02 0.97 4e-9 $ratios]]
  list [near [dict get $result gain_pos] 1.02 1e-9] [near [dict get $result gain_neg] 0.97 1e-9] \
    [near [dict get $result zero_current] 4e-9 1e-15] \
    [near [dict get $result ratio6] 0.97 1e-9] [near [dict get $result ratio7] 1.03 1e-9]
} -result {1 1 1 1 1}
test conveyor-signs {swapped gains stay with their own sign} -body {
  set result [blocks::conveyor_parameters [conveyor_points 0.97 1.02 0.0 $ratios]]
  list [near [dict get $result gain_pos] 0.97 1e-9] [near [dict get $result gain_neg] 1.02 1e-9]
} -result {1 1}
test conveyor-shifted {a sweep rerun on inputs 0.2% higher is read at those inputs} -body {
  set points {}
  foreach point [conveyor_points 1.02 0.97 4e-9 $ratios] {
    lappend points [lreplace $point 0 0 [expr {[lindex $point 0] * 1.002}]]
  }
  set result [blocks::conveyor_parameters $points 1.002]
  list [near [dict get $result gain_pos] [expr {1.02 / 1.002}] 1e-9] [near [dict get $result ratio3] 1.002 1e-9]
} -result {1 1}
test conveyor-zero-missing {a sweep without its zero point fails} -body {
  blocks::conveyor_parameters [lrange [conveyor_points 1.0 1.0 0.0 $ratios] 0 end-1]
} -returnCodes error -match glob -result {*no zero-input point*}
test conveyor-threshold-missing {a sweep without a threshold fails} -body {
  blocks::conveyor_parameters [lrange [conveyor_points 1.0 1.0 0.0 $ratios] 1 end]
} -returnCodes error -match glob -result {*no point at*}

# ladder runs at the codes of blocks::codes, each branch k of nominal
# current scaled by gain x law + offset
proc ladder_currents {gain offset} {
  set currents {}
  foreach pair $blocks::codes {
    lassign $pair code half
    set law [expr {0.84 + 0.01 * $code + 0.005 * $half}]
    set scale [expr {($gain * $law + $offset) / ($gain + $offset)}]
    lappend currents [lmap t $measure::thresholds_ua {expr {$t * 1e-6 * 0.985 * $scale}}]
  }
  return $currents
}

test ladder-known {branches at code 16 and the DAC's gain and offset come back} -body {
  set result [blocks::ladder_parameters [ladder_currents 1.0 0.0]]
  list [near [dict get $result branch1] [expr {0.5e-6 * 0.985}] 1e-15] \
    [near [dict get $result branch7] [expr {9e-6 * 0.985}] 1e-15] \
    [near [dict get $result dac_gain] 1.0 1e-9] [near [dict get $result dac_offset] 0.0 1e-9]
} -result {1 1 1 1}
test ladder-offset {a DAC with a share left at zero law} -body {
  set result [blocks::ladder_parameters [ladder_currents 0.9 0.1]]
  list [near [dict get $result dac_gain] 0.9 1e-9] [near [dict get $result dac_offset] 0.1 1e-9]
} -result {1 1}
test ladder-count {a run with a code missing fails} -body {
  blocks::ladder_parameters [lrange [ladder_currents 1.0 0.0] 0 end-1]
} -returnCodes error -match glob -result {*gives 3 codes*}
test ladder-sign {a branch that sinks instead of sources fails} -body {
  set currents [ladder_currents 1.0 0.0]
  lset currents 0 2 -1.7e-6
  blocks::ladder_parameters $currents
} -returnCodes error -match glob -result {*branch 3 at code 16*}

# parameter file
test parameters-missing {a parameter never measured fails} -body {
  blocks::write_parameters [file join [temporaryDirectory] model.params] [dict create gain_pos 1.0]
} -returnCodes error -match glob -result {*gain_neg was not measured*}

cleanupTests

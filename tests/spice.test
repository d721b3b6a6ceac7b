#------------------------------------------------------------------------------
# spice.test   netlist handling of the command benches
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]

test inert-dummy {a shorted kit device goes, a MOS capacitor and a unit stay} -body {
  spice::drop_inert [join {
    ".subckt core VDD VSS G OUT"
    "X1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=6u"
    "X2 VDD G VDD VDD sg13_lv_pmos w=3u l=3u"
    "X3 OUT G VDD VDD sg13_lv_pmos w=2u l=6u"
    "X4 VSS VSS VSS VSS sg13_lv_nmos w=1u l=6u"
    ".ends"
  } \n]
} -result [list [join {
    ".subckt core VDD VSS G OUT"
    "X2 VDD G VDD VDD sg13_lv_pmos w=3u l=3u"
    "X3 OUT G VDD VDD sg13_lv_pmos w=2u l=6u"
    ".ends"
  } \n] 2]

test inert-continued {a continued instance goes or stays whole} -body {
  spice::drop_inert [join {
    "X1 a a"
    "+ a a sg13_lv_nmos w=1u"
    "X2 a b"
    "+   a a sg13_lv_nmos w=1u"
    "R1 a a 1k"
  } \n]
} -result [list [join {"X2 a b" "+   a a sg13_lv_nmos w=1u" "R1 a a 1k"} \n] 1]

test inert-case {net names compare without case, as in SPICE} -body {
  lindex [spice::drop_inert "X1 vss VSS Vss vss SG13_LV_NMOS w=1u"] 1
} -result 1

test inert-other {shorted instances of other subcircuits or kits stay} -body {
  set text [join {"X1 a a a a cloq_ladder_unit" "X2 a a a a nokit_nmos w=1u" "X3 a a a a"} \n]
  expr {[spice::drop_inert $text] eq [list $text 0]}
} -result 1

test run-no-netlist {a run without its netlist fails before ngspice} -setup {
  set saved [array get ::env]
  set ::env(SIGNOFF_DIR) [makeDirectory spice_run]
  set ::env(PDK_ROOT) /nonexistent
  set ::env(SIGNOFF_NETLIST) [file join [temporaryDirectory] missing.spice]
} -body {
  spice::run probe "* header" "* body"
} -cleanup {
  array unset ::env
  array set ::env $saved
} -returnCodes error -match glob -result {couldn't open*}

test shifted-rerun {a failed run reruns once on values 0.2% higher} -setup {
  rename spice::run spice::real_run
  proc spice::run {name header body} {
    lappend ::bodies $body
    if {[llength $::bodies] <= $::failures} {
      error "no operating point"
    }
  }
  set ::bodies {}
} -body {
  set ::failures 1
  lassign [spice::run_shifted sweep "* header" {apply {{values} {join $values ,}}} {1.0 -2.0}] values retries
  list $retries $::bodies [expr {abs([lindex $values 0] - 1.002) < 1e-12 && abs([lindex $values 1] + 2.004) < 1e-12}]
} -cleanup {
  rename spice::run {}
  rename spice::real_run spice::run
} -result {1 {1.0,-2.0 1.002,-2.004} 1}

test shifted-first {a run that passes is not rerun} -setup {
  rename spice::run spice::real_run
  proc spice::run {name header body} {lappend ::bodies $body}
  set ::bodies {}
} -body {
  list [spice::run_shifted sweep "* header" {apply {{values} {join $values ,}}} {3.0}] $::bodies
} -cleanup {
  rename spice::run {}
  rename spice::real_run spice::run
} -result {{3.0 0} 3.0}

test shifted-twice {a rerun that fails again stops the bench} -setup {
  rename spice::run spice::real_run
  proc spice::run {name header body} {error "no operating point"}
} -body {
  spice::run_shifted sweep "* header" {apply {{values} {join $values ,}}} {3.0}
} -cleanup {
  rename spice::run {}
  rename spice::real_run spice::run
} -returnCodes error -result {no operating point}

cleanupTests

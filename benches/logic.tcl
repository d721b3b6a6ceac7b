#------------------------------------------------------------------------------
# logic.tcl   trim logic bench and reset test in Icarus
#------------------------------------------------------------------------------
set here [file dirname [info script]]
source [file join $here lib measure.tcl]
source [file join $here lib spice.tcl]

set dir    [spice::env SIGNOFF_DIR]
set params [file join $spice::root tests cases cloq_model_nominal.params]
set sources [list \
  [file join $spice::root model cloq_model.sv] \
  [file join $spice::root rtl cloq_trim.sv] \
]

# One Icarus run; its FAIL and UNKNOWN lines pass through, and its figures
# are returned.
proc icarus {dir top sources bench params names} {
  set vvp [file join $dir $top.vvp]
  exec iverilog -g2012 -s $top -o $vvp {*}$sources $bench
  set output [exec vvp -n $vvp +cloq_params=$params]
  foreach line [split $output \n] {
    if {[regexp {^(FAIL|UNKNOWN) } $line]} {
      puts $line
    }
  }
  set values [measure::read_values $output]
  measure::require $values $names
  return $values
}

set search [icarus $dir logic_tb $sources [file join $here logic_tb.sv] $params {checks failures}]
set reset [icarus $dir logic_reset_tb $sources [file join $here logic_reset_tb.sv] $params {reset_checkpoints unknown_outputs}]

puts "checks = [dict get $search checks]"
puts "failures = [dict get $search failures]"
puts "reset_checkpoints = [dict get $reset reset_checkpoints]"
puts "unknown_outputs = [dict get $reset unknown_outputs]"

#------------------------------------------------------------------------------
# logic.tcl   trim logic bench and reset test in Icarus
#------------------------------------------------------------------------------
set here [file dirname [info script]]
source [file join $here lib measure.tcl]
source [file join $here lib spice.tcl]

set dir    [spice::env SIGNOFF_DIR]
set params [file join $spice::root tests cases cloq_model_nominal.params]
set vvp    [file join $dir logic_tb.vvp]

exec iverilog -g2012 -s logic_tb -o $vvp [file join $spice::root model cloq_model.sv] \
  [file join $spice::root rtl cloq_trim.sv] [file join $here logic_tb.sv]
set output [exec vvp -n $vvp +cloq_params=$params]

# each failed check and unknown output, then the counts
foreach line [split $output \n] {
  if {[regexp {^(FAIL|UNKNOWN) } $line]} {
    puts $line
  }
}
set names  {checks failures reset_checkpoints unknown_outputs}
set values [measure::read_values $output]
measure::require $values $names
foreach name $names {
  puts "$name = [dict get $values $name]"
}

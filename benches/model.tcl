#------------------------------------------------------------------------------
# model.tcl   real-number model against the transistors
#------------------------------------------------------------------------------
set here [file dirname [info script]]
foreach library {measure spice fixture sweep trim trips blocks} {
  source [file join $here lib $library.tcl]
}

# model parameters from the block runs at the corner
set vdd [spice::corner_vdd]
set dir [spice::env SIGNOFF_DIR]
set parameters [dict merge [blocks::conveyor $vdd] [blocks::ladder $vdd]]
set names [blocks::write_parameters [file join $dir model.params] $parameters]
foreach name $names {
  puts [format "%s = %.6g" $name [dict get $parameters $name]]
}
puts "conveyor_retries = $blocks::retries"
if {"--blocks" in $argv} {
  exit 0
}

# trim code from the transistors, as the thresholds bench finds it
lassign [trim::search] code half

# model transitions in Icarus
set model [file join $spice::root model cloq_model.sv]
set bench [file join $spice::root benches model_transitions.sv]
exec iverilog -g2012 -s model_transitions -o [file join $dir model.vvp] $model $bench
set output [exec vvp -n [file join $dir model.vvp] +cloq_params=[file join $dir model.params] +trim=$code +half=$half]
set values [measure::read_values $output]

# transistor trips at the same code
set transistor [trips::measure $vdd $code $half]

set modelled {}
foreach label {pos neg} offset {0 7} {
  for {set k 1} {$k <= 7} {incr k} {
    set name model_trip_${label}${k}_ua
    measure::require $values [list $name]
    set value [dict get $values $name]
    lappend modelled $value
    puts [format "%s = %.5f" $name $value]
    puts [format "trip_%s%d_ua = %.5f" $label $k [lindex $transistor [expr {$offset + $k - 1}]]]
  }
}
puts "trim_code = $code"
puts "trim_half = $half"
puts "trips_outside_windows = $trips::outside"
puts [format "transition_error_pct = %.4f" [measure::worst_error_pct $modelled $transistor]]

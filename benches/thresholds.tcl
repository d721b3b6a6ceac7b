#------------------------------------------------------------------------------
# thresholds.tcl   trip points after trim and at mid-scale
#------------------------------------------------------------------------------
set here [file dirname [info script]]
foreach library {measure spice fixture sweep trim trips} {
  source [file join $here lib $library.tcl]
}

set vdd [spice::corner_vdd]
lassign [trim::search] code half code_pos code_neg mid_pos4 mid_neg4
set trimmed [trips::measure $vdd $code $half]

# Every branch hangs on the one gate line that the DAC sets, so the trips at
# mid-scale (code 16, HALF clear) are the trimmed trips scaled by the DAC law.
set scale [expr {1.0 / (0.84 + 0.01 * $code + 0.005 * $half)}]
set untrimmed [lmap trip $trimmed {expr {$trip * $scale}}]

set nominal [concat $measure::thresholds_ua $measure::thresholds_ua]
for {set k 0} {$k < 7} {incr k} {
  set pos [lindex $trimmed $k]
  set neg [lindex $trimmed [expr {$k + 7}]]
  puts [format "trip_pos%d_ua = %.5f" [expr {$k + 1}] $pos]
  puts [format "trip_neg%d_ua = %.5f" [expr {$k + 1}] $neg]
  puts [format "asymmetry%d_pct = %.4f" [expr {$k + 1}] [expr {($pos / $neg - 1.0) * 100}]]
}
foreach label {pos neg} trip [list $mid_pos4 $mid_neg4] {
  puts [format "search_%s4_ua = %.5f" $label $trip]
}
puts "code_pos = $code_pos"
puts "code_neg = $code_neg"
puts "trim_code = $code"
puts "trim_half = $half"
puts "dc_points = [expr {$trim::points + $trips::points}]"
puts "trips_outside_windows = $trips::outside"
puts [format "held_level_min_v = %.4f" [tcl::mathfunc::min {*}$trips::levels]]
puts [format "held_level_max_v = %.4f" [tcl::mathfunc::max {*}$trips::levels]]
puts "search_retries = $trim::retries"
puts "sweep_retries = $trips::retries"
puts [format "error_pct = %.4f" [measure::worst_error_pct $trimmed $nominal]]
puts [format "untrimmed_error_pct = %.4f" [measure::worst_error_pct $untrimmed $nominal]]

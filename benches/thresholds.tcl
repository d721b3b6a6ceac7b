#------------------------------------------------------------------------------
# thresholds.tcl   trip points after trim and at mid-scale
#------------------------------------------------------------------------------
set here [file dirname [info script]]
foreach library {measure spice fixture sweep trim} {
  source [file join $here lib $library.tcl]
}

# Every trip at the corner comes from one DC sweep of a control voltage that
# sets the source current by table, over the windows of benches/lib/sweep.tcl
# on the path of sweep::clamped_path. Only its first point starts from a
# cold operating point, and only the points with the clamps off are read.
proc sweep_deck {vdd code half currents conductances levels} {
  return [join [list \
    [fixture::supplies $vdd] \
    [fixture::swept_source $currents] \
    [fixture::clamps $conductances $levels] \
    [fixture::trim_pins $code $half $vdd] \
    [fixture::macro] \
    ".option klu" \
    ".control" \
    "dc VCTL 0 [expr {[llength $currents] - 1}] 1" \
    "wrdata sweep v(xdut.above_n1) v(xdut.above_n2) v(xdut.above_n3) v(xdut.above_n4) v(xdut.above_n5) v(xdut.above_n6) v(xdut.above_n7)" \
    ".endc" \
  ] \n]
}

# ABOVE_Nk falls as the magnitude passes threshold k. A trip beyond the
# window is taken at the window's edge and counted as outside, so that the
# error printed is a bound that already fails the limit.
proc window_trip {rows currents range k vdd} {
  global outside
  lassign $range first last
  set xs {}
  set ys {}
  for {set i $first} {$i <= $last} {incr i} {
    set row [lindex $rows $i]
    if {[llength $row] != 14} {
      error "sweep row of [llength $row] fields"
    }
    lappend xs [expr {abs([lindex $currents $i]) * 1e6}]
    lappend ys [lindex $row [expr {2 * $k - 1}]]
  }
  set level [expr {$vdd / 2.0}]
  if {[lindex $ys 0] < $level} {
    incr outside
    return [lindex $xs 0]
  }
  if {[lindex $ys end] > $level} {
    incr outside
    return [lindex $xs end]
  }
  return [measure::crossing $xs $ys $level fall]
}

set vdd [spice::corner_vdd]
lassign [trim::search] code half code_pos code_neg mid_pos4 mid_neg4

lassign [sweep::window_currents [concat $measure::thresholds_ua [lmap t $measure::thresholds_ua {expr {-$t}}]]] currents ranges
# A sweep with one point out of reach runs once more on points 0.2% higher,
# which moves every trip window by far less than its step.
set deck [list apply {{vdd code half currents} {
  lassign [sweep::clamped_path $currents [expr {$vdd / 2.0}]] order conductances levels
  sweep_deck $vdd $code $half $order $conductances $levels
}} $vdd $code $half]
lassign [spice::run_shifted sweep [spice::header] $deck $currents] currents retries
lassign [sweep::clamped_path $currents [expr {$vdd / 2.0}]] order conductances levels places
set swept [measure::read_table [file join [spice::env SIGNOFF_DIR] sweep]]
if {[llength $swept] != [llength $order]} {
  error "sweep has [llength $swept] points, not [llength $order]"
}
set rows [lmap place $places {lindex $swept $place}]

set trimmed {}
set outside 0
set index 0
foreach range $ranges {
  lappend trimmed [window_trip $rows $currents $range [expr {$index % 7 + 1}] $vdd]
  incr index
}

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
puts "dc_points = [expr {$trim::points + [llength $order]}]"
puts "trips_outside_windows = $outside"
puts "search_retries = $trim::retries"
puts "sweep_retries = $retries"
puts [format "error_pct = %.4f" [measure::worst_error_pct $trimmed $nominal]]
puts [format "untrimmed_error_pct = %.4f" [measure::worst_error_pct $untrimmed $nominal]]

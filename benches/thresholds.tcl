#------------------------------------------------------------------------------
# thresholds.tcl   trip points after trim and at mid-scale
#------------------------------------------------------------------------------
set here [file dirname [info script]]
foreach library {measure spice fixture trim sweep} {
  source [file join $here lib $library.tcl]
}

# The two searches run at 27 C and 1.2 V (benches/lib/trim.tcl). Every trip
# at the corner then comes from one DC sweep of a control voltage that sets
# the source current and the trim pins by table, so that only its first
# point and the three jumps of sign or code start from a slow operating point.
# Its order: the 14 trimmed windows, positive side first, then threshold 4 of
# each sign at code 16 with HALF clear.

# window of threshold 4 at mid-scale: 1% steps within 8% of the centre that
# the DAC law gives, to cover the trimmed trip's own spread
set untrimmed_factors [sweep::window_factors 0.08 0.01 {}]

# B sources that hold a pin at each level of a table indexed by the sweep
proc table_pin {name level_list} {
  set table {}
  set index 0
  foreach level $level_list {
    lappend table $index $level
    incr index
  }
  return "B$name ${name}_s 0 V = pwl(v(ctl), [join $table {, }])\nR$name ${name}_s $name 100"
}

proc sweep_deck {vdd currents settings} {
  set table {}
  set index 0
  foreach current $currents {
    lappend table $index [format %.8g $current]
    incr index
  }
  set lines [list \
    [fixture::supplies $vdd] \
    "VCTL    ctl      0      0" \
    "BSIG    vref     iin    I = pwl(v(ctl), [join $table {, }])" \
    "RSIG    iin      vref   2meg" \
    "CSIG    iin      vref   200f" \
  ]
  foreach bit {4 3 2 1 0} {
    lappend lines [table_pin trim$bit [lmap setting $settings {
      expr {(([lindex $setting 0] >> $bit) & 1) ? $vdd : 0}
    }]]
  }
  lappend lines [table_pin half [lmap setting $settings {expr {[lindex $setting 1] ? $vdd : 0}}]]
  lappend lines \
    [fixture::macro] \
    ".option klu noopiter" \
    ".control" \
    "dc VCTL 0 [expr {[llength $currents] - 1}] 1" \
    "wrdata sweep v(xdut.above_n1) v(xdut.above_n2) v(xdut.above_n3) v(xdut.above_n4) v(xdut.above_n5) v(xdut.above_n6) v(xdut.above_n7)" \
    ".endc"
  return [join $lines \n]
}

# ABOVE_Nk falls as the magnitude passes threshold k
proc window_trip {rows currents range k vdd} {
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
  return [measure::crossing $xs $ys [expr {$vdd / 2.0}] fall]
}

set vdd [spice::corner_vdd]
lassign [trim::search] code half code_pos code_neg

# windows and the code of every sweep point
lassign [sweep::window_currents [concat $measure::thresholds_ua [lmap t $measure::thresholds_ua {expr {-$t}}]]] trimmed_currents trimmed_ranges
set scale [expr {1.0 / (0.84 + 0.01 * $code + 0.005 * $half)}]
lassign [sweep::window_currents [list [expr {-3.0 * $scale}] [expr {3.0 * $scale}]] $untrimmed_factors] untrimmed_currents untrimmed_ranges
set offset [llength $trimmed_currents]
set currents [concat $trimmed_currents $untrimmed_currents]
set settings [concat [lrepeat $offset [list $code $half]] [lrepeat [llength $untrimmed_currents] {16 0}]]

spice::run sweep [spice::header] [sweep_deck $vdd $currents $settings]
set rows [measure::read_table [file join [spice::env SIGNOFF_DIR] sweep]]
if {[llength $rows] != [llength $currents]} {
  error "sweep has [llength $rows] points, not [llength $currents]"
}

set trimmed {}
set index 0
foreach range $trimmed_ranges {
  lappend trimmed [window_trip $rows $currents $range [expr {$index % 7 + 1}] $vdd]
  incr index
}
set mid_scale {}
foreach range $untrimmed_ranges {
  lassign $range first last
  lappend mid_scale [window_trip $rows $currents [list [expr {$first + $offset}] [expr {$last + $offset}]] 4 $vdd]
}
lassign $mid_scale mid_neg4 mid_pos4

# Every branch hangs on the one gate line that the DAC sets, so the trips at
# mid-scale are the trimmed trips times the measured change of threshold 4 of
# their own sign.
set ratio_pos [expr {$mid_pos4 / [lindex $trimmed 3]}]
set ratio_neg [expr {$mid_neg4 / [lindex $trimmed 10]}]
set untrimmed {}
foreach trip $trimmed index {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {
  lappend untrimmed [expr {$trip * ($index < 7 ? $ratio_pos : $ratio_neg)}]
}

set nominal [concat $measure::thresholds_ua $measure::thresholds_ua]
for {set k 0} {$k < 7} {incr k} {
  set pos [lindex $trimmed $k]
  set neg [lindex $trimmed [expr {$k + 7}]]
  puts [format "trip_pos%d_ua = %.5f" [expr {$k + 1}] $pos]
  puts [format "trip_neg%d_ua = %.5f" [expr {$k + 1}] $neg]
  puts [format "asymmetry%d_pct = %.4f" [expr {$k + 1}] [expr {($pos / $neg - 1.0) * 100}]]
  puts [format "untrimmed_pos%d_ua = %.5f" [expr {$k + 1}] [lindex $untrimmed $k]]
  puts [format "untrimmed_neg%d_ua = %.5f" [expr {$k + 1}] [lindex $untrimmed [expr {$k + 7}]]]
}
puts "code_pos = $code_pos"
puts "code_neg = $code_neg"
puts "trim_code = $code"
puts "trim_half = $half"
puts "sweep_points = [llength $currents]"
puts [format "error_pct = %.4f" [measure::worst_error_pct $trimmed $nominal]]
puts [format "untrimmed_error_pct = %.4f" [measure::worst_error_pct $untrimmed $nominal]]

#------------------------------------------------------------------------------
# decision.tcl   decision time after trim, both signs
#------------------------------------------------------------------------------
set here [file dirname [info script]]
foreach library {measure spice fixture trim} {
  source [file join $here lib $library.tcl]
}

# Each step rises from zero to 1.1 times one threshold after 10 us of idle
# and is held 4 us; the time runs from the start of its 20 ns edge to
# ABOVE_Nk at VDD/2, and the code is read 2 us after the edge.
set idle   10e-6
set hold   4e-6
set period [expr {$idle + $hold}]

set vdd [spice::corner_vdd]
lassign [trim::search] code half code_pos code_neg

set points {0 0}
set steps {}
set time 2e-6
foreach sign {1 -1} {
  set k 0
  foreach threshold $measure::thresholds_ua {
    incr k
    set edge [expr {$time + $idle}]
    set level [expr {$sign * 1.1 * $threshold * 1e-6}]
    lappend points $edge 0 [expr {$edge + 20e-9}] $level [expr {$edge + $hold}] $level [expr {$edge + $hold + 20e-9}] 0
    lappend steps [list $k $edge $sign]
    set time [expr {$edge + $hold}]
  }
}

# saved vectors
# Only the columns read below are kept, which saves memory and time on a
# run of some twenty thousand points.
set columns {}
foreach k {1 2 3 4 5 6 7} {
  lappend columns v(xdut.above_n$k)
}
# The ladder's gate line is xl.g in the core's schematic and xl_g in its
# flat extracted netlist.
set gate_line xdut.xcore.xl.g
if {[spice::core_extracted [spice::slurp [spice::env SIGNOFF_NETLIST]]]} {
  set gate_line xdut.xcore.xl_g
}
lappend columns v(code2) v(code1) v(code0) v($gate_line)

set lines [list \
  [fixture::supplies $vdd] \
  [fixture::signed_source [fixture::pwl $points]] \
  [fixture::trim_pins $code $half $vdd] \
  [fixture::macro] \
  ".save $columns" \
  ".control" \
  "tran 20n [format %.6g [expr {$time + 1e-6}]] 0 100n" \
  "wrdata steps $columns" \
  ".endc" \
]
spice::run steps [spice::header] [join $lines \n]
set rows [measure::read_table [file join [spice::env SIGNOFF_DIR] steps]]
set width [expr {2 * [llength $columns]}]

# A step that has not decided by the end of its hold is printed at the hold
# time, which already fails the limit, and counted as undecided.
set half_vdd [expr {$vdd / 2.0}]
set worst 0.0
set wrong_codes 0
set undecided 0
foreach step $steps {
  lassign $step k edge sign
  set name [expr {$sign > 0 ? "pos" : "neg"}]$k
  set times {}
  set levels {}
  set gate {}
  set read_row {}
  set idle_row {}
  foreach row $rows {
    if {[llength $row] != $width} {
      error "steps row of [llength $row] fields"
    }
    set t [lindex $row 0]
    if {$t < $edge} {
      set idle_row $row
      continue
    }
    if {$t > $edge + $hold} break
    lappend times $t
    lappend levels [lindex $row [expr {2 * $k - 1}]]
    lappend gate [lindex $row 21]
    if {$t <= $edge + 2e-6} {
      set read_row $row
    }
  }
  if {[catch {measure::crossing $times $levels $half_vdd fall} crossing]} {
    set delay [expr {$hold * 1e6}]
    incr undecided
  } else {
    set delay [expr {($crossing - $edge) * 1e6}]
  }
  puts [format "time_%s_us = %.4f" $name $delay]
  set worst [expr {max($worst, $delay)}]

  set read 0
  foreach column {15 17 19} weight {4 2 1} {
    if {[lindex $read_row $column] > $half_vdd} {
      incr read $weight
    }
  }
  if {$read != $k} {
    incr wrong_codes
  }

  # ladder gate line on the largest steps
  if {$k == 7} {
    lassign [measure::kick $times $gate [lindex $idle_row 21] 1e-3] peak settle
    puts [format "ladder_gate_kick_%s_mv = %.2f" $name [expr {$peak * 1e3}]]
    puts [format "ladder_gate_settle_%s_us = %.4f" $name [expr {($settle - $edge) * 1e6}]]
  }
}
puts "trim_code = $code"
puts "trim_half = $half"
puts "trim_code_pos = $code_pos"
puts "trim_code_neg = $code_neg"
puts "search_retries = $trim::retries"
puts "undecided_steps = $undecided"
puts "wrong_codes_at_2us = $wrong_codes"
puts [format "time_max_us = %.4f" $worst]

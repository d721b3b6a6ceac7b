#------------------------------------------------------------------------------
# decision.tcl   decision time and reversals after trim, both signs
#------------------------------------------------------------------------------
set here [file dirname [info script]]
foreach library {measure spice fixture trim steps} {
  source [file join $here lib $library.tcl]
}

# Each step rises from zero to 1.1 times one threshold and is held 4 us;
# the time runs from the start of its 20 ns edge to ABOVE_Nk at VDD/2, and
# the code is read 2 us after the edge. The first edge comes 10 us after
# the supply ramp, and each later one 10 us after the return before it.
# The idle before a step follows the size of the step before it, but the
# landed conveyor needs the full 10 us after every step: after 3 to 6 us
# the next step decided up to 80 ns sooner (decision bench, typical).
set first_edge 12e-6
set hold       4e-6
set read_delay 2e-6
set idle_table {12.5 10e-6}

# Reversals between 1.1 times thresholds 4 and 7 of either sign, so that
# every level has one right code, in one chain that takes each of the
# eight reversals once. It starts with the step to +3.3 uA, which is also
# the last decision step. Code and SIGN are read 2 us after each edge and
# again at the end of each level.
set reversal_hold   6e-6
set reversal_levels [lmap threshold {3.0 -3.0 9.0 -9.0 3.0 -9.0 9.0 -3.0 3.0} {expr {1.1 * $threshold}}]

set vdd [spice::corner_vdd]
lassign [trim::search] code half code_pos code_neg

# schedule
set levels {}
foreach sign {1 -1} {
  foreach threshold $measure::thresholds_ua {
    lappend levels [expr {$sign * 1.1 * $threshold}]
  }
}
set chained [lsearch -exact $levels [lindex $reversal_levels 0]]
if {$chained < 0} {
  error "no decision step at the first reversal level"
}
set levels [concat [lreplace $levels $chained $chained] [lindex $levels $chained]]
lassign [steps::from_zero $levels $first_edge $hold $idle_table] points schedule last_end
set chain_start [expr {$last_end - $hold}]
lassign [steps::reversals $reversal_levels $chain_start $reversal_hold] chain reversals stop
# The chain takes over from the last step's edge in place of its return.
set points [concat [lrange $points 0 end-4] [lrange $chain 4 end]]

# saved vectors
# Only the columns read below are kept, which saves memory and time on a
# run of some 25,000 points.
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
lappend columns v(code2) v(code1) v(code0) v($gate_line) v(sign)

set lines [list \
  [fixture::supplies $vdd] \
  [fixture::signed_source [fixture::pwl $points]] \
  [fixture::trim_pins $code $half $vdd] \
  [fixture::macro] \
  ".save $columns" \
  ".control" \
  "tran 20n [format %.6g $stop] 0 100n" \
  "wrdata steps $columns" \
  ".endc" \
]
spice::run steps [spice::header] [join $lines \n]
set rows [measure::read_table [file join [spice::env SIGNOFF_DIR] steps]]
puts "time_points = [llength $rows]"
set width [expr {2 * [llength $columns]}]
foreach row $rows {
  if {[llength $row] != $width} {
    error "steps row of [llength $row] fields"
  }
}
set half_vdd [expr {$vdd / 2.0}]

# code and SIGN of the last row at or before a time
proc reading {rows time} {
  global half_vdd
  set found {}
  foreach row $rows {
    if {[lindex $row 0] > $time} break
    set found $row
  }
  if {$found eq ""} {
    error "no row at [format %.4g $time] s"
  }
  set value 0
  foreach column {15 17 19} weight {4 2 1} {
    if {[lindex $found $column] > $half_vdd} {
      incr value $weight
    }
  }
  return [list $value [expr {[lindex $found 23] > $half_vdd ? 1 : 0}]]
}

# decision times
# A step that has not decided by the end of its hold is printed at the hold
# time, which already fails the limit, and counted as undecided.
set worst 0.0
set wrong_codes 0
set undecided 0
foreach step $schedule {
  lassign $step edge level
  set k [measure::expected_code $level]
  set name [expr {$level > 0 ? "pos" : "neg"}]$k
  set times {}
  set outputs {}
  set gate {}
  set idle_row {}
  foreach row $rows {
    set t [lindex $row 0]
    if {$t < $edge} {
      set idle_row $row
      continue
    }
    if {$t > $edge + $hold} break
    lappend times $t
    lappend outputs [lindex $row [expr {2 * $k - 1}]]
    lappend gate [lindex $row 21]
  }
  if {[catch {measure::crossing $times $outputs $half_vdd fall} crossing]} {
    set delay [expr {$hold * 1e6}]
    incr undecided
  } else {
    set delay [expr {($crossing - $edge) * 1e6}]
  }
  puts [format "time_%s_us = %.4f" $name $delay]
  set worst [expr {max($worst, $delay)}]
  if {[lindex [reading $rows [expr {$edge + $read_delay}]] 0] != $k} {
    incr wrong_codes
  }

  # ladder gate line on the largest steps
  if {$k == 7} {
    lassign [measure::kick $times $gate [lindex $idle_row 21] 1e-3] peak settle
    puts [format "ladder_gate_kick_%s_mv = %.2f" $name [expr {$peak * 1e3}]]
    puts [format "ladder_gate_settle_%s_us = %.4f" $name [expr {($settle - $edge) * 1e6}]]
  }
}

# reversals
set reversal_errors 0
set unsettled 0
foreach reversal $reversals {
  lassign $reversal edge from to
  set name [steps::label $from]_[steps::label $to]
  lassign [reading $rows [expr {$edge + $read_delay}]] value sign
  puts "reversal_code_$name = $value"
  puts "reversal_sign_$name = $sign"
  incr reversal_errors [steps::wrong_readings $to $value $sign]
  if {[steps::wrong_readings $to {*}[reading $rows [expr {$edge + $reversal_hold}]]]} {
    incr unsettled
  }
}

puts "trim_code = $code"
puts "trim_half = $half"
puts "trim_code_pos = $code_pos"
puts "trim_code_neg = $code_neg"
puts "search_retries = $trim::retries"
puts "undecided_steps = $undecided"
puts "wrong_codes_at_2us = $wrong_codes"
puts "reversals_unsettled = $unsettled"
puts "reversal_code_errors = $reversal_errors"
puts [format "time_max_us = %.4f" $worst]

#------------------------------------------------------------------------------
# system.tcl   whole macro: trim search, then a ramp of both signs
#------------------------------------------------------------------------------
set here [file dirname [info script]]
foreach library {measure spice fixture ramp} {
  source [file join $here lib $library.tcl]
}

set ramp_slope_per_us 0.03
set ramp_segments     25
set ramp_max_step     500e-9

# When ngspice rejects a time step after the logic has moved on, the Icarus
# shim reports a time reversal and keeps its state. The run is kept, and the
# logic's outputs are checked on every sample instead.
set cosim_rollback {{time reversal .* in Icarus Shim VPI}}
set ramp_start_ua     0.04
set ramp_stop_ua      12.5
set guard             0.08

# trim logic in d_cosim
# Input and output vectors are listed MSB first, as d_cosim maps them. The
# 10 MHz clock is made in the event domain, so its 1 ns edges never set the
# analog time step; the logic sees the same edges.
proc logic {vdd} {
  set vvp [file normalize [file join $spice::root build rtl cloq_trim_cosim.vvp]]
  if {![file exists $vvp]} {
    error "trim logic not built: $vvp"
  }
  set low  [expr {0.3 * $vdd}]
  set high [expr {0.7 * $vdd}]
  return [join [list \
    "AIN   \[sign code2 lh lc4 lc3 lc2 lc1 lc0 load start rst_n\] \[d_sign d_code2 d_lh d_lc4 d_lc3 d_lc2 d_lc1 d_lc0 d_load d_start d_rst_n\] logic_in" \
    "ACLK  0 d_clk logic_clock" \
    "ATRIM \[d_sign d_code2 d_lh d_lc4 d_lc3 d_lc2 d_lc1 d_lc0 d_load d_start d_rst_n d_clk\] \[d_done d_half d_trim4 d_trim3 d_trim2 d_trim1 d_trim0\] logic_trim" \
    "AOUT  \[d_done d_half d_trim4 d_trim3 d_trim2 d_trim1 d_trim0\] \[done half trim4 trim3 trim2 trim1 trim0\] logic_out" \
    ".model logic_in   adc_bridge in_low=$low in_high=$high" \
    ".model logic_clock d_osc cntl_array=\[-1 1\] freq_array=\[10e6 10e6\] duty_cycle=0.5 init_phase=0 rise_delay=1e-9 fall_delay=1e-9" \
    ".model logic_trim d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]" \
    ".model logic_out  dac_bridge out_low=0 out_high=$vdd t_rise=1n t_fall=1n" \
    "CDONE done 0 5f" \
  ] \n]
}

# logic pins: a level from time on, with 1 ns edges
proc step_pin {name level_before level_after time} {
  set edge [expr {$time + 1e-9}]
  return "V$name $name 0 [fixture::pwl [list 0 $level_before $time $level_before $edge $level_after]]"
}

# macro, logic and logic pins; start and load are PWL texts, code and half
# set LOAD_CODE and LOAD_HALF
proc logic_bench {vdd source start load code half} {
  set lines [list \
    [fixture::supplies $vdd] \
    [fixture::signed_source $source] \
    [fixture::macro] \
    [logic $vdd] \
    [step_pin rst_n 0 $vdd 4e-6] \
    "VSTART start 0 $start" \
    "VLOAD load 0 $load" \
    "VLH lh 0 [expr {$half ? $vdd : 0}]" \
  ]
  foreach bit {4 3 2 1 0} {
    set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
    lappend lines "VLC$bit lc$bit 0 $level"
  }
  return $lines
}

# PWL of pulses on a logic pin, each 0.2 us wide with 1 ns edges
proc pulses {vdd times} {
  set points {0 0}
  foreach time $times {
    lappend points $time 0 [expr {$time + 1e-9}] $vdd [expr {$time + 0.2e-6}] $vdd [expr {$time + 0.201e-6}] 0
  }
  return [fixture::pwl $points]
}

# run A: both searches at 27 C and 1.2 V
# Reset until 4 us; +3.0 uA from 5 us with START at 8 us, then -3.0 uA from
# 74 us with START at 77 us. Each search takes 640 clock cycles (64 us).
set search_end 143.5e-6
proc search_run {} {
  global search_end
  set vdd 1.2
  set source [fixture::pwl {0 0 5e-6 0 5.02e-6 3e-6 74e-6 3e-6 74.02e-6 -3e-6}]
  set lines [logic_bench $vdd $source [pulses $vdd {8e-6 77e-6}] 0 0 0]
  # The logic reads SIGN and CODE[2] through its synchronisers 128 cycles
  # after each DAC step, so an analog step may span several clock periods.
  lappend lines ".control" "tran 50n [format %.6g [expr {$search_end + 0.5e-6}]] 0 200n" \
    "let points = length(time)" "echo \"search_points = \$&points\""
  foreach {label time} [list first 73.5e-6 end $search_end] {
    foreach node {done half trim4 trim3 trim2 trim1 trim0} {
      lappend lines "meas tran ${node}_$label find v($node) at=[format %.6g $time]"
      lappend lines "echo \"search_${label}_$node = \$&${node}_$label\""
    }
  }
  lappend lines ".endc"

  set log [spice::run search [spice::header 27 1.2] [join $lines \n] $::cosim_rollback]
  set values [measure::read_values $log]
  measure::require $values search_points
  puts "search_time_points = [dict get $values search_points]"
  foreach label {first end} {
    set names {}
    foreach node {done half trim4 trim3 trim2 trim1 trim0} {
      lappend names search_${label}_$node
    }
    measure::require $values $names
    set state($label) [lmap name $names {measure::bit [dict get $values $name] $vdd}]
  }

  # After the first search DONE and HALF stay low; after the second the code
  # and HALF are the combined ones.
  if {[lrange $state(first) 0 1] ne {0 0}} {
    error "DONE or HALF high after the first search: $state(first)"
  }
  if {[lindex $state(end) 0] != 1} {
    error "DONE did not rise after the second search"
  }
  set first_code 0
  set code 0
  foreach index {2 3 4 5 6} bit {4 3 2 1 0} {
    set first_code [expr {$first_code | ([lindex $state(first) $index] << $bit)}]
    set code [expr {$code | ([lindex $state(end) $index] << $bit)}]
  }
  return [list $code [lindex $state(end) 1] $first_code]
}

# run B: at the corner, code applied through LOAD, then the ramp
proc ramp_run {code half} {
  global ramp_max_step ramp_slope_per_us ramp_start_ua ramp_stop_ua ramp_segments
  set vdd [spice::corner_vdd]
  set start 12e-6
  # Each sign is 25 straight segments of about 7.7 us between points on the
  # exponential, because every PWL corner costs the transient a few time
  # points.
  lassign [ramp::points $start $ramp_slope_per_us $ramp_start_ua $ramp_stop_ua $ramp_segments] points duration
  # The run ends with the negative ramp. The return to zero after it is
  # never read and would cost about a tenth of the run.
  set stop [expr {$start + 2 * $duration + $ramp::gap}]

  # Away from the flips the ramp is quiet, and a time step of up to 500 ns
  # there changes no sample, which reads the last point before its time.
  set lines [logic_bench $vdd [fixture::pwl $points] 0 [pulses $vdd {5e-6}] $code $half]
  lappend lines ".control" "tran 100n [format %.6g $stop] 0 [format %.6g $ramp_max_step]" \
    "wrdata ramp v(sign) v(code2) v(code1) v(code0) v(done) v(half) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)" ".endc"
  spice::run ramp [spice::header] [join $lines \n] $::cosim_rollback

  # samples every 0.5 us along each ramp
  set rows [measure::read_table [file join [spice::env SIGNOFF_DIR] ramp]]
  puts "ramp_time_points = [llength $rows]"
  set samples {}
  set row_index 0
  set row_count [llength $rows]
  foreach offset [list 0 [expr {$duration + $ramp::gap}]] {
    for {set time [expr {$start + $offset + 0.5e-6}]} {$time <= $start + $offset + $duration} {set time [expr {$time + 0.5e-6}]} {
      while {$row_index < $row_count - 1 && [lindex $rows [expr {$row_index + 1}] 0] <= $time} {
        incr row_index
      }
      set row [lindex $rows $row_index]
      if {[llength $row] != 22} {
        error "ramp row of [llength $row] fields"
      }
      set half_vdd [expr {$vdd / 2.0}]
      set held [list [measure::bit [lindex $row 9] $vdd] [measure::bit [lindex $row 11] $vdd]]
      foreach column {13 15 17 19 21} {
        lappend held [measure::bit [lindex $row $column] $vdd]
      }
      if {$held ne [concat 1 $half [lreverse [lmap bit {0 1 2 3 4} {expr {($code >> $bit) & 1}}]]]} {
        error "trim logic does not hold the loaded code at [format %.2f [expr {$time * 1e6}]] us: $held"
      }
      set sign [expr {[lindex $row 1] > $half_vdd}]
      set value 0
      foreach column {3 5 7} weight {4 2 1} {
        if {[lindex $row $column] > $half_vdd} {
          incr value $weight
        }
      }
      lappend samples [list [ramp::current_ua $time $points $start $duration] $sign $value]
    }
  }
  return [measure::ramp_errors $samples $::guard]
}

lassign [search_run] code half first_code
lassign [ramp_run $code $half] errors checked
puts "first_search_code = $first_code"
puts "trim_code = $code"
puts "trim_half = $half"
puts "checked_points = $checked"
puts "code_errors = $errors"

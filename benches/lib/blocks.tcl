#------------------------------------------------------------------------------
# blocks.tcl   block simulations that set the model's parameters
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval blocks {
  variable retries 0

  # trim codes of the ladder run, as {TRIM HALF}, each a change of few bits
  variable codes {{16 0} {16 1} {0 0} {31 0}}
  variable code_step 0.125
}

# conveyor and fan-out
# The standard signed source drives cloq_absval, whose output reaches
# cloq_fanout through VPROBE; the seven outputs are held at VDD/2, the
# comparators' trip level. One DC sweep visits each threshold of the first
# sign, falling, crosses zero on sweep::bridge and rises through the other
# sign's thresholds, so no point starts cold.
proc blocks::conveyor_deck {vdd currents} {
  set lines [list \
    [fixture::supplies $vdd] \
    [fixture::swept_source $currents] \
    "XBIAS   vdd 0 imaster ncas nba pba pcas cloq_bias" \
    "XABS    vdd 0 vref iin x_a xref sign nba pba ncas pcas cloq_absval" \
    "VPROBE  x_a      x      0" \
    "CX      x        0      50f" \
    "XFAN    vdd 0 x xref out1 out2 out3 out4 out5 out6 out7 nba pba ncas pcas cloq_fanout" \
  ]
  lappend lines {*}[held_sweep VHOLD out $vdd conveyor [expr {[llength $currents] - 1}] 1 i(vprobe)]
  return [join $lines \n]
}

# Seven nodes held at VDD/2 by sources SOURCE1 to SOURCE7, and a DC sweep of
# the control voltage from 0 to last that writes the vectors first and the
# sources' currents to the table name.
proc blocks::held_sweep {source node vdd name last step {first {}}} {
  set lines {}
  set saved $first
  for {set k 1} {$k <= 7} {incr k} {
    lappend lines "$source$k $node$k 0 [expr {$vdd / 2.0}]"
    lappend saved i([string tolower $source]$k)
  }
  lappend lines ".option klu" ".control" "dc VCTL 0 $last $step" "wrdata $name [join $saved]" ".endc"
  return $lines
}

# Conveyor gain of each sign, zero-input current and fan-out ratios from
# the rows of the conveyor sweep: for each point its input in A, X and
# the seven output currents. The gain of a sign is the mean of
# (X - I0) / |IIN| over its seven thresholds, and ratio k the mean over
# both signs of output k / X at threshold k. The inputs lie at scale
# times each threshold.
proc blocks::conveyor_parameters {points {scale 1.0}} {
  set zero ""
  foreach point $points {
    lassign $point input
    if {$input == 0} {
      set zero [lindex $point 1]
    }
  }
  if {$zero eq ""} {
    error "conveyor sweep has no zero-input point"
  }
  set thresholds [lmap t $measure::thresholds_ua {expr {$t * 1e-6 * $scale}}]
  set result [dict create zero_current $zero]
  foreach name {gain_pos gain_neg} sign {1 -1} {
    set gains {}
    set k 0
    foreach threshold $thresholds {
      incr k
      set point [find_point $points [expr {$sign * $threshold}]]
      set iabs [lindex $point 1]
      lappend gains [expr {($iabs - $zero) / $threshold}]
      dict lappend ratios $k [expr {[lindex $point [expr {$k + 1}]] / $iabs}]
    }
    dict set result $name [mean $gains]
  }
  for {set k 1} {$k <= 7} {incr k} {
    dict set result ratio$k [mean [dict get $ratios $k]]
  }
  return $result
}

proc blocks::find_point {points input} {
  foreach point $points {
    if {abs([lindex $point 0] - $input) <= 1e-6 * abs($input)} {
      return $point
    }
  }
  error "conveyor sweep has no point at $input A"
}

proc blocks::mean {values} {
  if {[llength $values] == 0} {
    error "mean of no values"
  }
  return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# A sweep whose first point is out of reach of every stepping, as at a few
# mismatch samples, runs once more on inputs 0.2% higher, and the
# parameters are read at the inputs it used.
proc blocks::conveyor {vdd} {
  variable retries
  set currents {}
  foreach t [lreverse $measure::thresholds_ua] {
    lappend currents [expr {$t * 1e-6}]
  }
  foreach t $measure::thresholds_ua {
    lappend currents [expr {-$t * 1e-6}]
  }
  set deck [list apply {{vdd currents} {
    blocks::conveyor_deck $vdd [lindex [sweep::held_path $currents] 0]
  }} $vdd]
  lassign [spice::run_shifted conveyor [spice::header] $deck $currents] currents retries
  lassign [sweep::held_path $currents] order
  set rows [measure::read_table [file join [spice::env SIGNOFF_DIR] conveyor]]
  if {[llength $rows] != [llength $order]} {
    error "conveyor sweep has [llength $rows] points, not [llength $order]"
  }
  set points {}
  foreach row $rows input $order {
    if {[llength $row] != 16} {
      error "conveyor sweep row of [llength $row] fields"
    }
    # VPROBE carries X into the fan-out; each VHOLD gives out what its
    # output sinks.
    set point [list $input [lindex $row 1]]
    for {set k 1} {$k <= 7} {incr k} {
      lappend point [expr {-[lindex $row [expr {2 * $k + 1}]]}]
    }
    lappend points $point
  }
  set scale [expr {abs([lindex $currents end]) / ([lindex $measure::thresholds_ua end] * 1e-6)}]
  return [conveyor_parameters $points $scale]
}

# ladder
# The drawn core with its bias, every summing node held at VDD/2 by a
# source that reads its branch. The trim pins follow a table of the sweep's
# control voltage through the codes of blocks::codes, in steps of
# code_step, so each change of code is walked rather than jumped.
proc blocks::ladder_deck {vdd} {
  variable codes
  variable code_step
  set lines [list \
    [fixture::supplies $vdd] \
    "VCTL    ctl      0      0" \
    "XBIAS   vdd 0 imaster ncas nba pba pcas cloq_bias" \
    "XCORE   vdd 0 vref imaster ncas nba pba pcas trim4 trim3 trim2 trim1 trim0 half sum1 sum2 sum3 sum4 sum5 sum6 sum7 above_n1 above_n2 above_n3 above_n4 above_n5 above_n6 above_n7 cloq_core" \
  ]
  foreach pin {trim4 trim3 trim2 trim1 trim0 half} bit {4 3 2 1 0 h} {
    set levels {}
    foreach pair $codes {
      lassign $pair code half
      set on [expr {$bit eq "h" ? $half : ($code >> $bit) & 1}]
      lappend levels [expr {$on ? $vdd : 0.0}]
    }
    lappend lines "B$pin $pin 0 V = pwl(v(ctl), [fixture::sweep_table $levels])"
  }
  lappend lines {*}[held_sweep VSUM sum $vdd ladder [expr {[llength $codes] - 1}] $code_step]
  return [join $lines \n]
}

# Branch currents at code 16 and the DAC's gain and offset: a least-squares
# line through the mean branch ratio against the DAC law at each code.
# currents holds, for each code of blocks::codes, the seven branches in A.
proc blocks::ladder_parameters {currents} {
  variable codes
  if {[llength $currents] != [llength $codes]} {
    error "ladder run gives [llength $currents] codes, not [llength $codes]"
  }
  set base [lindex $currents 0]
  set result [dict create]
  for {set k 1} {$k <= 7} {incr k} {
    set value [lindex $base [expr {$k - 1}]]
    if {![string is double -strict $value] || $value <= 0} {
      error "ladder branch $k at code 16 is $value A"
    }
    dict set result branch$k $value
  }
  set xs {}
  set ys {}
  foreach pair $codes branches $currents {
    lassign $pair code half
    lappend xs [expr {0.84 + 0.01 * $code + 0.005 * $half}]
    lappend ys [mean [lmap value $branches reference $base {expr {$value / $reference}}]]
  }
  set mx [mean $xs]
  set my [mean $ys]
  set sxy 0.0
  set sxx 0.0
  foreach x $xs y $ys {
    set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    set sxx [expr {$sxx + ($x - $mx) ** 2}]
  }
  set gain [expr {$sxy / $sxx}]
  dict set result dac_gain $gain
  dict set result dac_offset [expr {$my - $gain * $mx}]
  return $result
}

proc blocks::ladder {vdd} {
  variable codes
  spice::run ladder [spice::header] [ladder_deck $vdd]
  set rows [measure::read_table [file join [spice::env SIGNOFF_DIR] ladder]]
  set currents {}
  for {set index 0} {$index < [llength $codes]} {incr index} {
    set found ""
    foreach row $rows {
      if {abs([lindex $row 0] - $index) < 1e-6} {
        set found $row
      }
    }
    if {$found eq "" || [llength $found] != 14} {
      error "ladder sweep has no full row at code index $index"
    }
    set branches {}
    for {set k 1} {$k <= 7} {incr k} {
      lappend branches [lindex $found [expr {2 * $k - 1}]]
    }
    lappend currents $branches
  }
  return [ladder_parameters $currents]
}

# parameter file of model/cloq_model.sv, one "name = value" a line
proc blocks::write_parameters {path parameters} {
  set names {gain_pos gain_neg zero_current}
  for {set k 1} {$k <= 7} {incr k} {
    lappend names ratio$k
  }
  for {set k 1} {$k <= 7} {incr k} {
    lappend names branch$k
  }
  lappend names dac_gain dac_offset
  set text ""
  foreach name $names {
    if {![dict exists $parameters $name]} {
      error "model parameter $name was not measured"
    }
    append text [format "%s = %.9g\n" $name [dict get $parameters $name]]
  }
  spice::spit $path $text
  return $names
}

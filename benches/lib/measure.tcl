#------------------------------------------------------------------------------
# measure.tcl   measurements shared by the cloq benches
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval measure {
  variable thresholds_ua {0.5 1.0 1.75 3.0 4.5 6.0 9.0}
}

# ngspice log values
# Every "name = number" line of a log; a measure that failed or an error line
# makes the whole log unusable, because ngspice keeps the old value.
proc measure::read_values {log_text} {
  set values [dict create]
  foreach line [split $log_text \n] {
    if {[regexp -nocase {^\s*error\b} $line] || [regexp -nocase {^\s*meas(ure)?\s.*failed} $line]} {
      error "ngspice reported: [string trim $line]"
    }
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
      if {![string is double -strict $value]} {
        error "unparsed value for $name: $value"
      }
      dict set values [string tolower $name] $value
    }
  }
  return $values
}

proc measure::require {values names} {
  foreach name $names {
    if {![dict exists $values $name]} {
      error "missing value: $name"
    }
  }
}

# table files
# wrdata writes x y pairs per vector; only the first pair of each row is kept.
proc measure::read_table {path} {
  if {![file readable $path]} {
    error "missing table: $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  set rows {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    set fields [regexp -all -inline {\S+} $line]
    foreach field $fields {
      if {![string is double -strict $field]} {
        error "garbled row in $path: $line"
      }
    }
    lappend rows $fields
  }
  if {[llength $rows] < 2} {
    error "table $path has fewer than two rows"
  }
  return $rows
}

# ASCII raw files
# The file that write makes with filetype=ascii: a header naming each
# vector, then one block per point. Returns a dict of vector name to its
# values, in point order.
proc measure::read_raw {path} {
  if {![file readable $path]} {
    error "missing raw file: $path"
  }
  set channel [open $path r]
  set lines [split [read $channel] \n]
  close $channel

  set count -1
  set points -1
  set names {}
  set at 0
  for {} {$at < [llength $lines]} {incr at} {
    set line [lindex $lines $at]
    if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
    if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
    if {[string match Variables:* $line]} {
      for {set k 0} {$k < $count} {incr k} {
        incr at
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} [lindex $lines $at] -> number name] || $number != $k} {
          error "garbled variable line in $path: [lindex $lines $at]"
        }
        lappend names $name
      }
      continue
    }
    if {[string match Values:* $line]} break
  }
  if {$count < 1 || $points < 1 || [llength $names] != $count || $at >= [llength $lines]} {
    error "raw file $path has no complete header"
  }

  set numbers {}
  foreach line [lrange $lines [expr {$at + 1}] end] {
    foreach field [regexp -all -inline {\S+} $line] {
      lappend numbers $field
    }
  }
  if {[llength $numbers] != $points * ($count + 1)} {
    error "raw file $path holds [llength $numbers] numbers, not [expr {$points * ($count + 1)}]"
  }
  set values [dict create]
  foreach name $names {
    dict set values $name {}
  }
  for {set point 0} {$point < $points} {incr point} {
    set base [expr {$point * ($count + 1)}]
    if {[lindex $numbers $base] != $point} {
      error "raw file $path: point [lindex $numbers $base] where $point was due"
    }
    set k 0
    foreach name $names {
      incr k
      set value [lindex $numbers [expr {$base + $k}]]
      if {![string is double -strict $value]} {
        error "garbled value in $path: $value"
      }
      dict lappend values $name $value
    }
  }
  return $values
}

# crossing of a level
# Linear interpolation of x where y first passes level in the given direction
# (fall or rise) along increasing index. Errors when it never does.
proc measure::crossing {xs ys level direction} {
  if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
    error "crossing needs two equal lists of at least two points"
  }
  if {$direction ni {fall rise}} {
    error "direction must be fall or rise"
  }
  for {set i 1} {$i < [llength $xs]} {incr i} {
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    if {$direction eq "fall"} {
      set hit [expr {$y0 > $level && $y1 <= $level}]
    } else {
      set hit [expr {$y0 < $level && $y1 >= $level}]
    }
    if {$hit} {
      set x0 [lindex $xs [expr {$i - 1}]]
      set x1 [lindex $xs $i]
      return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
    }
  }
  error "no $direction crossing of $level"
}

# worst relative error
# Largest |measured / nominal - 1| in percent over paired lists.
proc measure::worst_error_pct {measured nominal} {
  if {[llength $measured] != [llength $nominal] || [llength $measured] == 0} {
    error "worst_error_pct needs two equal, non-empty lists"
  }
  set worst 0.0
  foreach m $measured n $nominal {
    if {$n == 0} {
      error "nominal value of zero"
    }
    set error [expr {abs($m / $n - 1.0) * 100.0}]
    if {$error > $worst} {
      set worst $error
    }
  }
  return $worst
}

# trim search
# The decision rule of rtl/cloq_trim.sv: MSB first from code 16, a trial bit
# stays set while the 3.0 uA input still reads above threshold 4 (CODE2 = 1).
# probe is a command prefix called with a code, returning 1 or 0.
proc measure::sar_search {probe} {
  set code 0
  for {set bit 4} {$bit >= 0} {incr bit -1} {
    set trial [expr {$code | (1 << $bit)}]
    set above [{*}$probe $trial]
    if {$above ni {0 1}} {
      error "probe returned $above for code $trial"
    }
    if {$above} {
      set code $trial
    }
  }
  return $code
}

# phase margin
# Loop gain as frequency, magnitude (linear) and phase (degrees), taken so
# that negative feedback reads 0 degrees at low frequency. The phase is
# unwrapped from the lowest frequency, and the margin at a unity crossing is
# 180 less the distance of the phase from 0, which is 180 plus the phase for
# a lagging loop. The figure is that of the first crossing, or the smallest
# over every crossing where the gain comes back up through unity.
#
# A loop that cannot be judged returns the failing value -180 instead, and
# measure::loop_fault names the reason: its phase at the lowest frequency is
# more than 90 degrees from 0 (an inverted sense, or an open-loop
# right-half-plane pole whose phase rises from -180), its gain there is below
# unity (a break that leaves the loop closed elsewhere), or its gain is still
# at or above unity at the highest frequency.
namespace eval measure {
  variable failed_margin -180.0
}

proc measure::unwrap {phases} {
  set first [lindex $phases 0]
  set offset [expr {-360.0 * round($first / 360.0)}]
  set result {}
  set previous {}
  foreach phase $phases {
    set phase [expr {$phase + $offset}]
    if {$previous ne ""} {
      while {$phase - $previous > 180.0} {
        set phase [expr {$phase - 360.0}]
        set offset [expr {$offset - 360.0}]
      }
      while {$phase - $previous < -180.0} {
        set phase [expr {$phase + 360.0}]
        set offset [expr {$offset + 360.0}]
      }
    }
    lappend result $phase
    set previous $phase
  }
  return $result
}

proc measure::loop_fault {freqs mags phases} {
  set n [llength $freqs]
  if {$n < 2 || [llength $mags] != $n || [llength $phases] != $n} {
    error "phase_margin needs three equal lists of at least two points"
  }
  set previous 0.0
  foreach f $freqs m $mags p $phases {
    foreach value [list $f $m $p] {
      if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "garbled loop point: $f $m $p"
      }
    }
    if {$f <= $previous || $m < 0.0} {
      error "garbled loop point: $f $m $p"
    }
    set previous $f
  }
  set low_phase [lindex [unwrap $phases] 0]
  if {abs($low_phase) > 90.0} {
    return [format "phase %.1f degrees at %g Hz, not a negative-feedback loop" $low_phase [lindex $freqs 0]]
  }
  if {[lindex $mags 0] < 1.0} {
    return [format "gain %.3g at %g Hz, below unity" [lindex $mags 0] [lindex $freqs 0]]
  }
  if {[lindex $mags end] >= 1.0} {
    return [format "gain %.3g at %g Hz, not below unity" [lindex $mags end] [lindex $freqs end]]
  }
  return ""
}

proc measure::phase_margin {freqs mags phases} {
  variable failed_margin
  if {[loop_fault $freqs $mags $phases] ne ""} {
    return $failed_margin
  }
  set phases [unwrap $phases]
  set margin {}
  for {set i 1} {$i < [llength $freqs]} {incr i} {
    set m0 [lindex $mags [expr {$i - 1}]]
    set m1 [lindex $mags $i]
    if {($m0 >= 1.0) == ($m1 >= 1.0)} continue
    set p0 [lindex $phases [expr {$i - 1}]]
    set p1 [lindex $phases $i]
    if {$m0 <= 0.0 || $m1 <= 0.0} {
      set fraction 0.5
    } else {
      set fraction [expr {log($m0) / (log($m0) - log($m1))}]
    }
    set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
    set here [expr {180.0 - abs($phase)}]
    if {$margin eq "" || $here < $margin} {
      set margin $here
    }
  }
  return $margin
}

# worst margin
# Smallest of a list of margins; an empty list has no figure.
proc measure::worst_margin {margins} {
  if {[llength $margins] == 0} {
    error "no loop margins"
  }
  set worst {}
  foreach margin $margins {
    if {![string is double -strict $margin]} {
      error "garbled margin: $margin"
    }
    if {$worst eq "" || $margin < $worst} {
      set worst $margin
    }
  }
  return $worst
}

# kick on a held line
# Largest deviation of ys from reference, and the time after which ys stays
# within tolerance of it. A line still outside at the last sample returns
# that sample's time.
proc measure::kick {xs ys reference tolerance} {
  if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
    error "kick needs two equal lists of at least two points"
  }
  if {![string is double -strict $reference] || ![string is double -strict $tolerance] || $tolerance <= 0} {
    error "kick needs a reference and a positive tolerance"
  }
  set peak 0.0
  set settle [lindex $xs 0]
  foreach x $xs y $ys {
    set deviation [expr {abs($y - $reference)}]
    if {$deviation > $peak} {
      set peak $deviation
    }
    if {$deviation > $tolerance} {
      set settle $x
    }
  }
  return [list $peak $settle]
}

# expected output
# Number of thresholds below the magnitude, and the sign.
proc measure::expected_code {current_ua} {
  variable thresholds_ua
  set magnitude [expr {abs($current_ua)}]
  set code 0
  foreach threshold $thresholds_ua {
    if {$magnitude > $threshold} {
      incr code
    }
  }
  return $code
}

# A point counts when its magnitude lies outside guard (a fraction) of every
# threshold.
proc measure::outside_guard {current_ua guard} {
  variable thresholds_ua
  set magnitude [expr {abs($current_ua)}]
  foreach threshold $thresholds_ua {
    if {$magnitude > $threshold * (1.0 - $guard) && $magnitude < $threshold * (1.0 + $guard)} {
      return 0
    }
  }
  return 1
}

# code errors on a ramp
# samples: list of {current_ua sign code}; sign is checked from 50 nA up.
proc measure::ramp_errors {samples guard} {
  if {[llength $samples] == 0} {
    error "no ramp samples"
  }
  set errors 0
  set checked 0
  foreach sample $samples {
    if {[llength $sample] != 3} {
      error "garbled ramp sample: $sample"
    }
    lassign $sample current sign code
    if {$sign ni {0 1} || ![string is integer -strict $code] || $code < 0 || $code > 7} {
      error "garbled ramp sample: $sample"
    }
    if {![outside_guard $current $guard]} continue
    incr checked
    set wrong [expr {$code != [expected_code $current]}]
    if {abs($current) >= 0.05 && $sign != ($current > 0 ? 1 : 0)} {
      set wrong 1
    }
    incr errors $wrong
  }
  if {$checked == 0} {
    error "no ramp sample outside the guard bands"
  }
  return [list $errors $checked]
}

# logic level of a node voltage
proc measure::bit {voltage vdd} {
  if {$voltage > 0.7 * $vdd} {return 1}
  if {$voltage < 0.3 * $vdd} {return 0}
  error "node at $voltage V is neither high nor low"
}

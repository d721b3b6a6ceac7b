#------------------------------------------------------------------------------
# trim.tcl   two-sided trim search on the transistors
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval trim {}

# control lines of one successive approximation
# The rule of cloq_trim: from code 16, MSB first, a trial bit stays set while
# CODE2 reads 1. Each trial is an operating point at the trial code with HALF
# clear. The comparators hold no state, so the operating point is the settled
# answer the logic would read after its 128 cycles.
proc trim::sar_lines {vdd sign} {
  set lines [list \
    "let result = 0" \
    "let bit = 16" \
    "dowhile bit > 0.5" \
    "  let trial = result + bit" \
    "  let rest = trial" \
  ]
  foreach pin {4 3 2 1} weight {16 8 4 2} {
    lappend lines \
      "  let level$pin = floor(rest / $weight) * $vdd" \
      "  let rest = rest - floor(rest / $weight) * $weight"
  }
  lappend lines "  let level0 = rest * $vdd"
  foreach pin {4 3 2 1 0} {
    lappend lines "  alter vtrim$pin dc = \$&level$pin"
  }
  lappend lines \
    "  op" \
    "  let above = v(code2)" \
    "  echo \"trial_${sign} = \$&trial \$&above\"" \
    "  if above > [expr {$vdd / 2.0}]" \
    "    let result = trial" \
    "  end" \
    "  let bit = bit / 2" \
    "end" \
    "echo \"code_$sign = \$&result\""
  return $lines
}

# 2 x TRIM + HALF = code+ + code- + 1
proc trim::combine {code_pos code_neg} {
  foreach code [list $code_pos $code_neg] {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
      error "bad search code: $code"
    }
  }
  set sum [expr {$code_pos + $code_neg + 1}]
  return [list [expr {$sum >> 1}] [expr {$sum & 1}]]
}

# The code found on one side, taken again from the trials in the log by the
# rule of measure::sar_search, so that a trial that did not run, or ran out
# of order, cannot pass.
proc trim::logged_code {log sign vdd} {
  set decisions [dict create]
  foreach {- trial above} [regexp -all -inline -line "^trial_$sign = (\\S+) (\\S+)\\s*$" $log] {
    if {![string is double -strict $trial] || ![string is double -strict $above]} {
      error "garbled trial on the $sign side: $trial $above"
    }
    dict set decisions [expr {round($trial)}] [measure::bit $above $vdd]
  }
  if {[dict size $decisions] != 5} {
    error "search on the $sign side ran [dict size $decisions] trials, not 5"
  }
  return [measure::sar_search [list trim::logged_trial $sign $decisions]]
}

proc trim::logged_trial {sign decisions code} {
  if {![dict exists $decisions $code]} {
    error "search on the $sign side has no trial at code $code"
  }
  return [dict get $decisions $code]
}

# both searches, at 27 C and 1.2 V with the corner's process and mismatch
# Returns TRIM, HALF and the two codes.
proc trim::search {} {
  set vdd 1.2
  set lines [list \
    [fixture::supplies $vdd] \
    [fixture::signed_source "DC 3u"] \
    [fixture::trim_pins 16 0 $vdd] \
    [fixture::macro] \
    ".option klu noopiter" \
    ".control" \
    {*}[sar_lines $vdd pos] \
    "alter isig dc = -3u" \
    {*}[sar_lines $vdd neg] \
    ".endc" \
  ]
  set log [spice::run search [spice::header 27 $vdd] [join $lines \n]]
  set values [measure::read_values $log]
  measure::require $values {code_pos code_neg}
  set codes {}
  foreach sign {pos neg} {
    set code [logged_code $log $sign $vdd]
    if {$code != round([dict get $values code_$sign])} {
      error "search on the $sign side ends at [dict get $values code_$sign], its trials at $code"
    }
    lappend codes $code
  }
  return [concat [combine {*}$codes] $codes]
}

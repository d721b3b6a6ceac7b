#------------------------------------------------------------------------------
# fixture.tcl   sources and loads around the cloq macro
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval fixture {}

# PWL text from a flat list of time value pairs
proc fixture::pwl {points} {
  set text "PWL("
  foreach {time value} $points {
    append text [format " %.6g %.6g" $time $value]
  }
  return "$text )"
}

# supply, VREF and IMASTER
# The supply ramps up over 2 us, so every transient starts from power-up;
# DC analyses take the final values.
proc fixture::supplies {vdd} {
  return [join [list \
    "VDD     vdd      0      DC $vdd PWL(0 0 2u $vdd)" \
    "VREFS   vref_s   0      DC 0.6 PWL(0 0 2u 0.6)" \
    "RVREF   vref_s   vref   1k" \
    "IMAST   0        imaster DC 2u PWL(0 0 2u 2u)" \
    "RMAST   imaster  0      10meg" \
  ] \n]
}

# standard signed source
# An ideal current in parallel with 2 MOhm and 200 fF, returned to VREF;
# positive current flows into IIN.
proc fixture::signed_source {pwl_text} {
  return [join [list \
    "ISIG    vref     iin    $pwl_text" \
    "RSIG    iin      vref   2meg" \
    "CSIG    iin      vref   200f" \
  ] \n]
}

# macro and its output loads
# Each output drives one kit flip-flop D input. The clocks are held high, so
# the master latches stay closed and an edge at D moves only the input stage.
proc fixture::macro {} {
  set lines [list \
    "XDUT    vdd 0 vref iin imaster trim4 trim3 trim2 trim1 trim0 half sign code2 code1 code0 cloq" \
    "VFFCK   ffclk    vdd    0" \
  ]
  foreach pin {sign code2 code1 code0} {
    lappend lines "XFF_$pin ffq_$pin ffqn_$pin ffclk $pin vdd vdd 0 sg13g2_dfrbp_1"
  }
  return [join $lines \n]
}

# static trim pins, through 100 Ohm
proc fixture::trim_pins {code half vdd} {
  set lines {}
  for {set bit 4} {$bit >= 0} {incr bit -1} {
    set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
    lappend lines "VTRIM$bit trim${bit}_s 0 DC $level PWL(0 0 2u $level)" "RTRIM$bit trim${bit}_s trim$bit 100"
  }
  set level [expr {$half ? $vdd : 0}]
  lappend lines "VHALF half_s 0 DC $level PWL(0 0 2u $level)" "RHALF half_s half 100"
  return [join $lines \n]
}

# pwl table over the sweep index: index, value pairs joined by commas
proc fixture::sweep_table {values} {
  set table {}
  set index 0
  foreach value $values {
    lappend table $index [format %.8g $value]
    incr index
  }
  return [join $table {, }]
}

# signed source set by a DC sweep
# The standard signed source whose current follows a table of the control
# voltage ctl, one entry per sweep point; sweep ctl from 0 to the last index.
proc fixture::swept_source {currents} {
  return [join [list \
    "VCTL    ctl      0      0" \
    "BSIG    vref     iin    I = pwl(v(ctl), [sweep_table $currents])" \
    "RSIG    iin      vref   2meg" \
    "CSIG    iin      vref   200f" \
  ] \n]
}

# summing-node clamps
# A conductance from each summing node to a level, both set by table of the
# sweep's control voltage, that carries the DC solution across the jumps of
# a sweep without a cold operating point. Where its table gives zero
# conductance a clamp carries no current and adds nothing to the matrix, so
# the macro is alone there; a bench reads only those points.
proc fixture::clamps {conductances levels} {
  if {[llength $conductances] != [llength $levels] || [llength $levels] == 0} {
    error "clamp tables of [llength $conductances] and [llength $levels] points"
  }
  set lines [list \
    "BGCLAMP gclamp   0      V = pwl(v(ctl), [sweep_table $conductances])" \
    "BLCLAMP lclamp   0      V = pwl(v(ctl), [sweep_table $levels])" \
  ]
  for {set k 1} {$k <= 7} {incr k} {
    lappend lines "BCLAMP$k xdut.sum$k 0 I = v(gclamp) * (v(xdut.sum$k) - v(lclamp))"
  }
  return [join $lines \n]
}

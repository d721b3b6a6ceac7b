#------------------------------------------------------------------------------
# stability.tcl   phase margin of every loop over the input range
#------------------------------------------------------------------------------
set here [file dirname [info script]]
foreach library {measure spice fixture sweep loop} {
  source [file join $here lib $library.tcl]
}

# loop breaks
# Each loop is opened at the listed device terminals (d g s b counted from
# 1). A gate break moves the gate alone to the load side. The conveyor is
# split at its output, the drains of the pass stack and the P output's
# cascode on the driver side, because IIN also reaches the amplifier through
# the source's 2 MOhm and the bench's VREF node, a second path that a break
# at the pick-off leaves closed. Its P path runs through the GP buffer. The
# P replica drives its own gate through a copy of that buffer, a local loop
# opened at the replica's gate. The ladder buffer is split at its output
# too, the drains of XAM and XAO on the driver side and every gate on G on
# the load side, because XAM is diode-connected and the reference units
# close a second path through G. The outer node is the driver or load node
# as the top level sees it, which for a port is the net outside the block.
# The ladder's loops carry the DAC current whatever the input, which only
# moves its branch units between triode and saturation, so they are
# measured at the ends of the range.
set loops {
  conveyor  cloq_absval  IIN   drive {XNP1 1 XPC0 1} xdut.xabs.     iin              all
  replica   cloq_absval  rpg   load  {XRP 2}         xdut.xabs.     xdut.xabs.rpg    all
  fanout    cloq_fanout  drive load  {XF 2}          xdut.xfan.     xdut.xfan.drive  all
  reference cloq_ladder  X     load  {XAP 2}         xdut.xcore.xl. xdut.xcore.xl.x  ends
  buffer    cloq_ladder  G     drive {XAM 1 XAO 1}   xdut.xcore.xl. xdut.xcore.xl.g  ends
}

# The drawn core arrives flat, with its devices renumbered and the ladder's
# nodes as xl_x and xl_g. Its breaks are chosen by rule: the gates on X of
# every device that is no capacitor to VDD (the fingers of XAP), and every
# source or drain on G (the fingers of XAM and XAO).
set flat_loops {
  reference cloq_core    xl_x  load  reference_rule  xdut.xcore.    xdut.xcore.xl_x  ends
  buffer    cloq_core    xl_g  drive buffer_rule     xdut.xcore.    xdut.xcore.xl_g  ends
}

proc reference_rule {fields} {
  if {[string equal -nocase [lindex $fields 2] xl_x] && ![string equal -nocase [lindex $fields 4] VDD]} {
    return 2
  }
  return {}
}

proc buffer_rule {fields} {
  set moved {}
  foreach terminal {1 3} {
    if {[string equal -nocase [lindex $fields $terminal] xl_g]} {
      lappend moved $terminal
    }
  }
  return $moved
}

set points_ua {0 0.05 -0.05 0.5 -0.5 12 -12}
set end_points_ua {0 12 -12}

# probed netlist
# A copy of the signoff netlist in the run folder, with each break in place.
# Returns name, driver and load node per loop, as the top level sees them.
proc probed_netlist {path} {
  global loops flat_loops
  set text [spice::slurp [spice::env SIGNOFF_NETLIST]]
  if {[spice::core_extracted $text]} {
    set loops [concat [lrange $loops 0 23] $flat_loops]
  }
  set probes {}
  foreach {name cell node side terminals prefix outer -} $loops {
    if {[llength $terminals] == 1} {
      lassign [loop::break_where $text $cell $node $name $side $terminals] text driver load
    } else {
      lassign [loop::break_netlist $text $cell $node $name $side $terminals] text driver load
    }
    foreach local [list $driver $load] {
      lappend probes [expr {$local eq $node ? $outer : "$prefix$local"}]
    }
  }
  spice::spit $path $text
  return $probes
}

set vdd [spice::corner_vdd]
set dir [spice::env SIGNOFF_DIR]
set probes [probed_netlist [file join $dir probed.spice]]
set ::env(SIGNOFF_NETLIST) [file join $dir probed.spice]

# operating points
# Every AC analysis solves its own operating point from the .nodeset of its
# input point. A cold operating point takes about 13 s of gmin stepping, so
# one DC sweep reaches every point from a single cold start at zero: up each
# sign in steps of at most 1.6 below 50 nA and 3% above, because larger steps
# across a comparator flip fall back to a cold start, and across zero on the
# clamped path of sweep::clamped_path. Its node voltages at the points, where
# the clamps are off, become the .nodeset lines.
proc point_deck {vdd source nodeset control} {
  return [join [list \
    [fixture::supplies $vdd] \
    $source \
    [fixture::trim_pins 16 0 $vdd] \
    [fixture::macro] \
    $nodeset \
    ".control" \
    $control \
    ".endc" \
  ] \n]
}

# currents from 2 nA up through the given magnitudes of one sign
proc rising {magnitudes_ua sign} {
  set values {}
  for {set value 2e-9} {$value < [lindex $magnitudes_ua 0] * 1e-6 / 1.6} {set value [expr {$value * 1.6}]} {
    lappend values $value
  }
  lassign [sweep::window_currents [lmap magnitude $magnitudes_ua {expr {$sign * $magnitude}}] {1.0} 1.03] currents
  return [concat [lmap value $values {expr {$sign * $value}}] $currents]
}

set magnitudes [lsort -real -unique [lmap point $points_ua {expr {abs($point)}}]]
set magnitudes [lsearch -all -inline -not -exact -real $magnitudes 0.0]
set swept [concat [rising $magnitudes 1] [rising $magnitudes -1]]
lassign [sweep::clamped_path $swept [expr {$vdd / 2.0}]] order conductances levels places
set order        [linsert $order 0 0.0]
set conductances [linsert $conductances 0 0.0]
set levels       [linsert $levels 0 0.0]
set places       [lmap place $places {expr {$place + 1}}]
set source [join [list [fixture::swept_source $order] [fixture::clamps $conductances $levels]] \n]
set control [list "dc VCTL 0 [expr {[llength $order] - 1}] 1" "set filetype=ascii" "write operating_points.raw"]
spice::run operating_points [spice::header] [point_deck $vdd $source "" [join $control \n]]
set raw [measure::read_raw [file join $dir operating_points.raw]]

# the sweep index of every stability point
foreach point $points_ua {
  set index($point) -1
  if {$point == 0} {
    set index($point) 0
  }
  for {set i 0} {$i < [llength $swept]} {incr i} {
    if {abs([lindex $swept $i] - $point * 1e-6) < 1e-15} {
      set index($point) [lindex $places $i]
    }
  }
  if {$index($point) < 0} {
    error "stability point $point uA is not on the sweep"
  }
}

set bench_nodes {v(v-sweep) v(ctl) v(gclamp) v(lclamp)}
foreach point $points_ua {
  set lines {}
  dict for {name values} $raw {
    if {![string match v(*) $name] || $name in $bench_nodes} continue
    lappend lines ".nodeset $name = [lindex $values $index($point)]"
  }
  set nodeset([string map {- m . p} $point]) [join $lines \n]
}

set files {}
foreach point $points_ua {
  set tag [string map {- m . p} $point]

  set lines {}
  foreach {name cell node side terminals prefix outer range} $loops {driver load} $probes {
    if {$range eq "ends" && $point ni $end_points_ua} continue
    foreach {other - - - - other_prefix - -} $loops {
      lappend lines "alter @v.${other_prefix}vprobe_$other\[acmag\] = 0" "alter @i.${other_prefix}iprobe_$other\[acmag\] = 0"
    }
    set file loop_${name}_$tag
    lappend files $name $point $file
    set control [loop::control $prefix $driver $load $file]
    lappend lines [string map [list vprobe vprobe_$name iprobe iprobe_$name] $control]
  }
  spice::run loops_$tag [spice::header] [point_deck $vdd [fixture::signed_source "DC ${point}u"] $nodeset($tag) [join $lines \n]]
}

set margins {}
foreach {name point file} $files {
  set path [file join $dir $file]
  set margin [loop::margin $path]
  set label ${name}_[string map {- m . p} $point]
  if {[set fault [loop::fault $path]] ne ""} {
    puts "loop $label fails: $fault"
  }
  puts [format "pm_%s = %.2f" $label $margin]
  lappend margins $margin
}
puts [format "phase_margin_deg = %.2f" [measure::worst_margin $margins]]

#------------------------------------------------------------------------------
# cloq_core.tcl   Magic layout of the ladder and comparators
#------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]

# Magic would load an earlier cell and draw over it.
file delete -force cloq_core.mag cloq_core.gds

# ============================================================================
# grid and pitches
# ============================================================================
# Magic internal units of 5 nm; every coordinate below is in um.
proc u {value} { return [expr {int(round($value * 200))}] }

set track_pitch   0.8
set quiet_pitch   0.6
set pad_gap       0.6
set spine_pitch   0.8
set row_gap       1.0
set tap_pitch     1.2
set array_size    13

set ports {VDD VSS VREF NB NCAS NBA PBA PCAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF
  SUM1 SUM2 SUM3 SUM4 SUM5 SUM6 SUM7
  ABOVE_N1 ABOVE_N2 ABOVE_N3 ABOVE_N4 ABOVE_N5 ABOVE_N6 ABOVE_N7}

# ============================================================================
# netlist in rows
# ============================================================================
# A row is {kind body tracks items}; kind is n or p, body is the well net,
# tracks fixes the drain and gate track order (empty: order of first use).
# A device item is {MODEL W L LEFT GATE RIGHT}; left and right are the
# source and drain pads as placed.
set rows {}
set row_items {}

proc device {model width length left gate right {fingers 1}} {
  global row_items
  set finger_width [expr {$width / double($fingers)}]
  for {set f 0} {$f < $fingers} {incr f} {
    if {$f % 2 == 0} {
      lappend row_items [list $model $finger_width $length $left $gate $right]
    } else {
      lappend row_items [list $model $finger_width $length $right $gate $left]
    }
  }
}

proc end_row {kind body {tracks {}}} {
  global rows row_items
  lappend rows [list $kind $body $tracks $row_items]
  set row_items {}
}

# ladder unit: two 6 um mirror halves and the cascode
set unit_count 0
proc unit {gate cascode out} {
  global unit_count
  incr unit_count
  set m u${unit_count}_m
  set s u${unit_count}_s
  device pmos 2 6 VDD $gate $m
  device pmos 2 6 $m $gate $s
  device pmos 1 4 $s $cascode $out
}

proc dummy_unit {} {
  device pmos 2 6 VDD VDD VDD
  device pmos 2 6 VDD VDD VDD
  device pmos 1 4 VDD VDD VDD
}

# DAC unit: two 1 um / 6 um halves in series
proc dac_unit {name gate drain} {
  device nmos 1 6 VSS $gate ${name}_m
  device nmos 1 6 ${name}_m $gate $drain
}

# ----------------------------------------------------------------------------
# unit array
# ----------------------------------------------------------------------------
# A 13 x 13 grid: the outer ring is dummies, the centre holds the odd unit
# of branch 3 with the eight reference units around it, and every other
# branch takes pairs of cells mirrored through the centre. Pairs are dealt
# in order of distance from the centre to the branch furthest behind its
# share, so each branch spreads over every radius.
proc array_plan {} {
  global array_size
  set n $array_size
  set c [expr {$n / 2}]
  for {set r 0} {$r < $n} {incr r} {
    for {set k 0} {$k < $n} {incr k} {
      set cell($r,$k) dummy
    }
  }
  set cell($c,$c) SUM3
  foreach {dr dk} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
    set cell([expr {$c + $dr}],[expr {$c + $dk}]) X
  }

  # The two smallest branches are mirrored left to right, so that each of
  # their rows needs one short track: branch 1 in the centre row, branch 2
  # as a quad.
  foreach {r k} [list $c [expr {$c - 2}] $c [expr {$c + 2}]] {
    set cell($r,$k) SUM1
  }
  foreach {dr dk} {-2 -2 -2 2 2 -2 2 2} {
    set cell([expr {$c + $dr}],[expr {$c + $dk}]) SUM2
  }

  # free pairs, nearest first
  set pairs {}
  for {set r 1} {$r < $n - 1} {incr r} {
    for {set k 1} {$k < $n - 1} {incr k} {
      set mr [expr {$n - 1 - $r}]
      set mk [expr {$n - 1 - $k}]
      if {$cell($r,$k) ne "dummy" || [expr {$r * $n + $k}] >= [expr {$mr * $n + $mk}]} continue
      set distance [expr {hypot($r - $c, $k - $c)}]
      lappend pairs [list $distance $r $k $mr $mk]
    }
  }
  set pairs [lsort -real -index 0 $pairs]

  set need {SUM3 3 SUM4 6 SUM5 9 SUM6 12 SUM7 18 dummy 5}
  set total 0
  foreach {net count} $need { set given($net) 0; incr total $count }
  set dealt 0
  foreach pair $pairs {
    lassign $pair - r k mr mk
    incr dealt
    set best ""
    set best_lag -1e9
    foreach {net count} $need {
      if {$given($net) >= $count} continue
      set lag [expr {$count * double($dealt) / $total - $given($net)}]
      if {$lag > $best_lag} { set best_lag $lag; set best $net }
    }
    incr given($best)
    set cell($r,$k) $best
    set cell($mr,$mk) $best
  }
  set plan {}
  for {set r 0} {$r < $n} {incr r} {
    set line {}
    for {set k 0} {$k < $n} {incr k} { lappend line $cell($r,$k) }
    lappend plan $line
  }
  return $plan
}

set array_drain_tracks {VDD X SUM1 SUM2 SUM3 SUM4 SUM5 SUM6 SUM7}
set array_gate_tracks  {G PCAS VDD}
foreach line [array_plan] {
  foreach net $line {
    if {$net eq "dummy"} {
      dummy_unit
    } else {
      unit G PCAS $net
    }
  }
  end_row p VDD [list $array_drain_tracks $array_gate_tracks]
}

# ----------------------------------------------------------------------------
# trim inverters and comparators
# ----------------------------------------------------------------------------
foreach bit {0 1 2 3 4} {
  device pmos 0.6 0.5 trim${bit}_n TRIM$bit VDD
}
device pmos 0.6 0.5 half_n HALF VDD
for {set k 1} {$k <= 7} {incr k} {
  device pmos 1.5 1 mid$k SUM$k VDD
  device pmos 1 0.5 ABOVE_N$k mid$k VDD
}
end_row p VDD

foreach bit {0 1 2 3 4} {
  device nmos 0.5 0.5 trim${bit}_n TRIM$bit VSS
}
device nmos 0.5 0.5 half_n HALF VSS
for {set k 1} {$k <= 7} {incr k} {
  device nmos 0.3 1.2 mid$k SUM$k VSS
  device nmos 0.5 0.5 ABOVE_N$k mid$k VSS
}
end_row n VSS

# ----------------------------------------------------------------------------
# reference capacitor and buffer
# ----------------------------------------------------------------------------
device pmos 35 8.75 VDD X VDD 5
device pmos 35 8.75 VDD X VDD 5
device pmos 35 8.75 VDD X VDD 5
device pmos 35 8.75 VDD X VDD 5
end_row p VDD

device pmos 40 1 at PBA VDD 10
device pmos 2 1 rt PBA VDD
device pmos 8 5.5 VDD VRC VDD 2
device pmos 3 3 VDD NS VDD
device pmos 2 4 VDD fpd VDD
end_row p VDD

device pmos 40 0.5 ad X at 4
device pmos 40 0.5 G G at 4
end_row p at

device pmos 4 4 rd NB rt
device pmos 4 4 VRC r1 rt
end_row p rt

# fine PMOS units, with a dummy at each end
dummy_unit
unit fpd PCAS fpd
unit fpd PCAS nc2
unit fpd PCAS nc2
unit fpd PCAS fpd
dummy_unit
end_row p VDD

# ----------------------------------------------------------------------------
# DAC
# ----------------------------------------------------------------------------
# master fingers, cascodes, regulator and steering
device nmos 7.5 4 VSS NB f1d
device nmos 2.5 0.5 f1d NCAS r1
device nmos 8 0.5 r1 VRC fpd 2
foreach k {1 2 3} {
  device nmos 7.5 4 VSS NB m${k}d
  device nmos 2.5 0.5 m${k}d NCAS r84
}
device nmos 24 0.5 r84 VRC X 6
device nmos 2 4 VSS rd rd
device nmos 2 4 VSS rd VRC
device nmos 4 2 VSS ad ad
device nmos 4 2 VSS ad G
end_row n VSS

device nmos 25 4 NS nc2 nc2 25
end_row n VSS

device nmos 9 4 k84 nc2 X 9
foreach {bit count} {0 1 1 2 2 4 3 8} {
  device nmos $count 4 b${bit}s nc2 b${bit}c $count
  device nmos 0.5 0.5 b${bit}c TRIM$bit X
  device nmos 0.5 0.5 b${bit}c trim${bit}_n VDD
}
end_row n VSS

device nmos 16 4 b4s nc2 b4c 16
device nmos 0.5 0.5 b4c TRIM4 X
device nmos 0.5 0.5 b4c trim4_n VDD
device nmos 1 4 hs nc2 hc
device nmos 0.5 0.5 hc HALF X
device nmos 0.5 0.5 hc half_n VDD
end_row n VSS

# fine units: 25 for NS, 9 fixed, 31 steered and the half step, interleaved
# so that every group spreads along the rows
set dac_units {}
for {set k 1} {$k <= 25} {incr k} { lappend dac_units [list s$k NS] }
for {set k 1} {$k <= 9} {incr k}  { lappend dac_units [list k$k k84] }
foreach {bit count} {0 1 1 2 2 4 3 8 4 16} {
  for {set k 1} {$k <= $count} {incr k} { lappend dac_units [list b${bit}u$k b${bit}s] }
}
set dac_order {}
set stride 7
for {set start 0} {$start < $stride} {incr start} {
  for {set k $start} {$k < [llength $dac_units]} {incr k $stride} {
    lappend dac_order [lindex $dac_units $k]
  }
}
# every row of units starts and ends with a dummy pair
proc dac_dummy {} {
  device nmos 1 6 VSS VSS VSS
  device nmos 1 6 VSS VSS VSS
}

set per_row 15
set count 0
foreach entry $dac_order {
  if {$count % $per_row == 0} { dac_dummy }
  lassign $entry name drain
  dac_unit $name NS $drain
  incr count
  if {$count % $per_row == 0} {
    dac_dummy
    end_row n VSS
  }
}

# the half step: four halves in series
device nmos 1 6 VSS NS h1m
device nmos 1 6 h1m NS hm
device nmos 1 6 hm NS h2m
device nmos 1 6 h2m NS hs
dac_dummy
end_row n VSS

# ============================================================================
# connectivity
# ============================================================================
# terminal count of every net, and nets that only join two facing pads
foreach row $rows {
  lassign $row kind body tracks items
  foreach item $items {
    lassign $item model width length left gate right
    foreach net [list $left $gate $right] { incr uses($net) }
  }
}

# The generator's gate contact of a device under 0.5 um wide sits 0.16 um
# from its drain and source Metal1, so it is moved 40 nm further out.
proc poly_contact {width} {
  return [expr {$width < 0.5 ? 0.26 : 0.22}]
}

# Metal2 needed beside a drain pad to reach the minimum area of 0.144 um2
proc pad_extension {width} {
  set height [expr {max($width - 0.06, 0.29)}]
  return [expr {max(0.0, 0.15 / $height - 0.2)}]
}

# Summing nodes take the gate tracks furthest from the devices and the
# comparators' inner nodes the nearest, because a summing node coupled to
# its own inverted mid node is slowed by the Miller effect.
proc track_rank {net} {
  if {[string match SUM* $net]} { return 0 }
  if {[string match mid* $net]} { return 2 }
  return 1
}

# The two smallest branches have the least overdrive, so their summing
# nodes keep an empty track on either side.
proc channel_tracks {nets position_name pitch} {
  upvar $position_name ty
  set tracks {}
  set previous ""
  foreach net $nets {
    if {$net in {SUM1 SUM2} || $previous in {SUM1 SUM2}} {
      set ty [expr {$ty + $pitch}]
    }
    dict set tracks $net $ty
    set ty [expr {$ty + $pitch}]
    set previous $net
  }
  return $tracks
}

proc track_order {a b} {
  return [expr {[track_rank $a] - [track_rank $b]}]
}

proc bridged {left_item right_item} {
  if {$left_item eq "" || $right_item eq ""} { return 0 }
  return [expr {[lindex $left_item 5] eq [lindex $right_item 3]}]
}

# ============================================================================
# drawing
# ============================================================================
# A row has a gate channel below it and a drain channel above it, with one
# Metal4 track per net. Metal3 stubs join the device pads to the tracks,
# Metal2 bridges join the facing pads of series devices, and Metal5 spines
# on the right join the tracks of every net that leaves its channel.
load cloq_core
units internal
snap internal
box values 0 0 0 0

proc paint_box {layer x1 y1 x2 y2} {
  box values [u $x1] [u $y1] [u $x2] [u $y2]
  paint $layer
}

proc via_at {kind x y} {
  box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
  sg13g2::${kind}_draw
}

# one generated cell per device size
proc device_cell {model width length} {
  global cells
  set key $model/$width/$length
  if {![info exists cells($key)]} {
    box values 0 0 0 0
    set parameters [list w $width l $length nf 1 m 1 guard 0 gate_to_polycont [poly_contact $width]]
    set instance [magic::gencell_create sg13_lv_$model sg13g2 $parameters]
    set cells($key) [instance list celldef $instance]
    select cell $instance
    delete
  }
  return $cells($key)
}

# x placement: pads of neighbours sit pad_gap apart, bridged or not, and
# every row ends at the spines so that its tracks stay short
proc place_row {items origin} {
  global tap_pitch pad_gap
  set x $origin
  set placed {}
  set previous ""
  foreach item $items {
    lassign $item model width length left gate right
    set half [expr {$length / 2.0 + 0.19}]
    set extension [pad_extension $width]
    if {$previous eq ""} {
      set x [expr {$origin + $tap_pitch + $pad_gap + $extension + $half}]
    } else {
      set x [expr {$x + $previous_half + $pad_gap + $previous_extension + $extension + $half}]
    }
    set previous_extension $extension
    lappend placed [list $x $item]
    set previous $item
    set previous_half $half
  }
  return [list $placed [expr {$x + $previous_half + 1.0}]]
}

set x_right 0.0
foreach row $rows {
  set x_right [expr {max($x_right, [lindex [place_row [lindex $row 3] 0.0] 1])}]
}

set devices 0
set y 0.0

foreach row $rows {
  lassign $row kind body tracks items
  set origin [expr {$x_right - [lindex [place_row $items 0.0] 1]}]
  lassign [place_row $items $origin] placed row_end
  set tap_x [expr {$origin + $tap_pitch}]

  # band height from the widest device
  set band 0.6
  foreach entry $placed {
    set width [lindex $entry 1 1]
    set band [expr {max($band, $width / 2.0 + 0.4)}]
  }

  # nets of each channel
  set drain_nets {}
  set gate_nets {}
  set pads {}
  set count [llength $placed]
  for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $placed $i] x item
    lassign $item model width length left gate right
    set half [expr {$length / 2.0 + 0.19}]
    set before [expr {$i > 0 ? [lindex $placed $i-1 1] : ""}]
    set after [expr {$i < $count - 1 ? [lindex $placed $i+1 1] : ""}]
    set local_left  [expr {[bridged $before $item] && $uses($left) == 2}]
    set local_right [expr {[bridged $item $after] && $uses($right) == 2}]
    if {!$local_left && ![bridged $before $item]} {
      lappend pads [list drain [expr {$x - $half}] $left 0.0]
    }
    if {!$local_right} {
      lappend pads [list drain [expr {$x + $half}] $right 0.0]
    }
    lappend pads [list gate $x $gate [expr {-$width / 2.0 - [poly_contact $width]}]]
  }
  lappend pads [list drain $tap_x $body [expr {$band + 0.3}]]
  foreach pad $pads {
    lassign $pad side - net
    if {$side eq "drain"} {
      if {$net ni $drain_nets} { lappend drain_nets $net }
    } else {
      if {$net ni $gate_nets} { lappend gate_nets $net }
    }
  }
  set gate_nets [lsort -command track_order $gate_nets]
  if {$tracks ne ""} {
    lassign $tracks fixed_drain fixed_gate
    foreach net $drain_nets { if {$net ni $fixed_drain} { error "$net has no drain track" } }
    foreach net $gate_nets  { if {$net ni $fixed_gate}  { error "$net has no gate track" } }
    set drain_nets $fixed_drain
    set gate_nets $fixed_gate
  }

  # vertical placement
  # Rows that carry a summing node keep the wider pitch.
  set pitch $quiet_pitch
  foreach net [concat $gate_nets $drain_nets] {
    if {[string match SUM* $net]} { set pitch $track_pitch }
  }
  set ty [expr {$y + 0.5}]
  set gate_track_y [channel_tracks $gate_nets ty $pitch]
  set centre [expr {$ty + 0.4 + $band}]
  set strip_y [expr {$centre + $band + 0.3}]
  set ty [expr {$strip_y + 0.9}]
  set drain_track_y [channel_tracks $drain_nets ty $pitch]
  set y [expr {$ty + $row_gap}]

  # devices
  foreach entry $placed {
    lassign $entry x item
    lassign $item model width length left gate right
    set cell [device_cell $model $width $length]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $centre]
    incr devices

    # small pads grown outwards to the minimum Metal2 area
    set extension [pad_extension $width]
    if {$extension > 0} {
      set pad_half [expr {max($width - 0.06, 0.29) / 2.0}]
      set edge [expr {$length / 2.0 + 0.29}]
      paint_box metal2 [expr {$x - $edge - $extension}] [expr {$centre - $pad_half}] [expr {$x - $edge + 0.2}] [expr {$centre + $pad_half}]
      paint_box metal2 [expr {$x + $edge - 0.2}] [expr {$centre - $pad_half}] [expr {$x + $edge + $extension}] [expr {$centre + $pad_half}]
    }
    if {$width < 0.5} {
      set edge [expr {$length / 2.0 + 0.19}]
      paint_box metal1 [expr {$x - $edge - 0.3}] [expr {$centre - 0.105}] [expr {$x - $edge}] [expr {$centre + 0.105}]
      paint_box metal1 [expr {$x + $edge}] [expr {$centre - 0.105}] [expr {$x + $edge + 0.3}] [expr {$centre + 0.105}]
    }
    set gate_width [expr {max($length - 0.22, 0.2)}]
    if {$gate_width * 0.29 < 0.15} {
      set reach [expr {0.15 / $gate_width}]
      set inner [expr {$width / 2.0 + [poly_contact $width] - 0.145}]
      paint_box metal2 [expr {$x - $gate_width / 2.0}] [expr {$centre + $inner}] [expr {$x + $gate_width / 2.0}] [expr {$centre + $inner + $reach}]
      paint_box metal2 [expr {$x - $gate_width / 2.0}] [expr {$centre - $inner - $reach}] [expr {$x + $gate_width / 2.0}] [expr {$centre - $inner}]
    }
  }

  # bridges between facing pads
  for {set i 0} {$i < $count - 1} {incr i} {
    lassign [lindex $placed $i] x1 item1
    lassign [lindex $placed $i+1] x2 item2
    if {[bridged $item1 $item2]} {
      set x1 [expr {$x1 + [lindex $item1 2] / 2.0 + 0.19}]
      set x2 [expr {$x2 - [lindex $item2 2] / 2.0 - 0.19}]
      paint_box metal2 [expr {$x1 - 0.1}] [expr {$centre - 0.1}] [expr {$x2 + 0.1}] [expr {$centre + 0.1}]
    }
  }

  # well, tap strip and its pad
  set strip_left [expr {$tap_x - 0.3}]
  if {$kind eq "p"} {
    paint_box nwell [expr {$origin - 0.6}] [expr {$centre - $band - 0.4}] [expr {$row_end + 0.6}] [expr {$strip_y + 0.7}]
    set contact nsc
    set diffusion nsd
  } else {
    set contact psc
    set diffusion psd
  }
  paint_box $contact $strip_left [expr {$strip_y - 0.08}] [expr {$row_end - 0.3}] [expr {$strip_y + 0.08}]
  paint_box $diffusion [expr {$strip_left - 0.07}] [expr {$strip_y - 0.15}] [expr {$row_end - 0.23}] [expr {$strip_y + 0.15}]
  paint_box metal1 [expr {$strip_left - 0.05}] [expr {$strip_y - 0.13}] [expr {$row_end - 0.25}] [expr {$strip_y + 0.13}]
  via_at via1 $tap_x $strip_y
  paint_box metal2 [expr {$tap_x - 0.75}] [expr {$strip_y - 0.1}] [expr {$tap_x + 0.1}] [expr {$strip_y + 0.1}]

  # stubs and tracks
  foreach pad $pads {
    lassign $pad side x net offset
    set from [expr {$centre + $offset}]
    if {$side eq "drain"} {
      set to [dict get $drain_track_y $net]
    } else {
      set to [dict get $gate_track_y $net]
    }
    lappend track_x($side,$y,$net) $x
    via_at via2 $x $from
    paint_box metal3 [expr {$x - 0.1}] [expr {min($from, $to) - 0.1}] [expr {$x + 0.1}] [expr {max($from, $to) + 0.1}]
    via_at via3 $x $to
  }
  foreach net $drain_nets {
    lappend tracks_all [list drain $y $net [dict get $drain_track_y $net]]
  }
  foreach net $gate_nets {
    lappend tracks_all [list gate $y $net [dict get $gate_track_y $net]]
  }
}

# ============================================================================
# tracks and spines
# ============================================================================
# A net gets a spine when it has tracks in more than one channel or is a port.
foreach track $tracks_all {
  lassign $track side row net ty
  incr channels($net)
}
set spine_nets {}
foreach net $ports { lappend spine_nets $net }
foreach net [lsort [array names channels]] {
  if {$channels($net) > 1 && $net ni $spine_nets} { lappend spine_nets $net }
}
set spine_x0 [expr {$x_right + 2.0}]
# summing node spines get a double gap on both sides
set sx $spine_x0
foreach net $spine_nets {
  set quiet [expr {[string match SUM* $net] ? 2 : 1}]
  set sx [expr {$sx + ($quiet - 1) * $spine_pitch}]
  dict set spine_x $net $sx
  set sx [expr {$sx + $quiet * $spine_pitch}]
}

foreach track $tracks_all {
  lassign $track side row net ty
  if {![info exists track_x($side,$row,$net)]} continue
  set xs $track_x($side,$row,$net)
  if {[dict exists $spine_x $net]} {
    set sx [dict get $spine_x $net]
    lappend xs $sx
    lappend spine_y($net) $ty
    via_at via4 $sx $ty
  }
  if {[llength $xs] < 2} continue
  set xs [lsort -real $xs]
  paint_box metal4 [expr {[lindex $xs 0] - 0.145}] [expr {$ty - 0.1}] [expr {[lindex $xs end] + 0.145}] [expr {$ty + 0.1}]
}

# Each port is labelled at the top of its spine; a port with no device
# still gets a short spine of its own above the rows.
set label_y [expr {$y + 1.0}]
foreach net $spine_nets {
  set sx [dict get $spine_x $net]
  if {[info exists spine_y($net)]} {
    set ys [lsort -real $spine_y($net)]
    set bottom [expr {[lindex $ys 0] - 0.145}]
    set top [expr {[lindex $ys end] + 1.0}]
  } else {
    set bottom $label_y
    set top [expr {$label_y + 2.0}]
  }
  paint_box metal5 [expr {$sx - 0.1}] $bottom [expr {$sx + 0.1}] $top
  if {$net in $ports} {
    box values [u [expr {$sx - 0.1}]] [u [expr {$top - 0.3}]] [u [expr {$sx + 0.1}]] [u $top]
    label $net center metal5
    port make
  }
}

# ============================================================================
# output
# ============================================================================
select top cell
puts "cloq_core: $devices devices, [llength $rows] rows, [llength $spine_nets] spines"
puts "cloq_core: bounding box [box values]"
save cloq_core
gds write cloq_core.gds
quit -noprompt

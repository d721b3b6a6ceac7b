#------------------------------------------------------------------------------
# loop.tcl   loop gain by double injection
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval loop {}

# probe at a break
# VPROBE sits in series from the driver side x to the load side y; IPROBE
# injects into x. Names are local to the subcircuit that holds the break.
proc loop::probe {x y} {
  return [join [list \
    "VPROBE $y $x DC 0 AC 1" \
    "IPROBE 0 $x DC 0 AC 0" \
  ] \n]
}

# Two AC runs, voltage then current injection, combined after Middlebrook:
# T = (Tv Ti - 1) / (Tv + Ti + 2). path is the probe's instance path with a
# trailing dot (empty at the top level); x and y are the full node names.
# Magnitude and phase in degrees go to file, one row per frequency.
proc loop::control {path x y file} {
  set vprobe "v.${path}vprobe"
  set iprobe "i.${path}iprobe"
  if {$path eq ""} {
    set vprobe vprobe
    set iprobe iprobe
  }
  return [join [list \
    "alter @$vprobe\[acmag\] = 1" \
    "alter @$iprobe\[acmag\] = 0" \
    "ac dec 10 1 10G" \
    "set voltage_run = \$curplot" \
    "alter @$vprobe\[acmag\] = 0" \
    "alter @$iprobe\[acmag\] = 1" \
    "ac dec 10 1 10G" \
    "set current_run = \$curplot" \
    "let tv = -\{\$voltage_run\}.v($x) / \{\$voltage_run\}.v($y)" \
    "let ti = -1 / \{\$current_run\}.i($vprobe) - 1" \
    "let tloop = (tv * ti - 1) / (tv + ti + 2)" \
    "let loop_mag = mag(tloop)" \
    "let loop_phase = 180 / pi * cph(tloop)" \
    "wrdata $file loop_mag loop_phase" \
  ] \n]
}

# phase margin from a wrdata file of the above
proc loop::read {path} {
  set freqs {}
  set mags {}
  set phases {}
  foreach row [measure::read_table $path] {
    if {[llength $row] != 4} {
      error "loop row of [llength $row] fields in $path"
    }
    lassign $row f m - p
    lappend freqs $f
    lappend mags $m
    lappend phases $p
  }
  return [list $freqs $mags $phases]
}

proc loop::margin {path} {
  return [measure::phase_margin {*}[loop::read $path]]
}

proc loop::fault {path} {
  return [measure::loop_fault {*}[loop::read $path]]
}

# break in a netlist
# The listed terminals (instance, terminal counted d g s b from 1) of one
# subcircuit leave node and meet at a new node, NODE_NAME_probe, with the
# probe between the two. side says which half the moved terminals form:
# "load" for a gate opened from its driver, "drive" for the outputs of an
# amplifier split from every load on their node. Returns the edited netlist
# and the local names of the driver and load nodes.
proc loop::break_netlist {text cell node name side terminals} {
  if {[llength $terminals] == 0 || [llength $terminals] % 2} {
    error "break terminals must be instance and terminal pairs"
  }
  lassign [spice::subckt_range $text $cell] first last
  set body [string range $text $first $last]
  foreach {instance -} $terminals {
    set found [regexp -all -nocase -line "^\\s*$instance\\s" $body]
    if {$found != 1} {
      error "instance $instance found $found times in $cell"
    }
  }
  return [break_where $text $cell $node $name $side [list loop::listed $terminals]]
}

# terminals of the listed instances
proc loop::listed {terminals fields} {
  set moved {}
  foreach {instance terminal} $terminals {
    if {[string equal -nocase [lindex $fields 0] $instance]} {
      lappend moved $terminal
    }
  }
  return $moved
}

# The same break where the terminals are chosen by a rule: select is a
# command prefix called with the fields of each device line, returning the
# terminals to move. This serves a flat extracted netlist, whose devices
# have lost their names. Each terminal moved must be on node, and at least
# one must move.
proc loop::break_where {text cell node name side select} {
  if {$side ni {load drive}} {
    error "break side must be load or drive, not $side"
  }
  set moved_node ${node}_${name}_probe
  lassign [spice::subckt_range $text $cell] first last
  set lines [split [string range $text $first $last] \n]
  set count 0
  set seen {}
  for {set i 0} {$i < [llength $lines]} {incr i} {
    set fields [regexp -all -inline {\S+} [lindex $lines $i]]
    if {[llength $fields] < 3 || [string index [lindex $fields 0] 0] in {. * +}} continue
    set terminals [{*}$select $fields]
    if {[llength $terminals] == 0} continue
    lappend seen [string tolower [lindex $fields 0]]
    foreach terminal $terminals {
      if {![string equal -nocase [lindex $fields $terminal] $node]} {
        error "$cell [lindex $fields 0] terminal $terminal is [lindex $fields $terminal], not $node"
      }
      lset fields $terminal $moved_node
      incr count
    }
    lset lines $i [join $fields]
  }
  if {$count == 0} {
    error "no terminal of $cell on $node to break"
  }
  if {[llength [lsort -unique $seen]] != [llength $seen]} {
    error "an instance of $cell is listed twice"
  }
  if {$side eq "load"} {
    set pair [list $node $moved_node]
  } else {
    set pair [list $moved_node $node]
  }
  set probe [string map [list VPROBE VPROBE_$name IPROBE IPROBE_$name] [loop::probe {*}$pair]]
  set lines [linsert $lines end-1 $probe]
  return [list [string replace $text $first $last [join $lines \n]] {*}$pair]
}

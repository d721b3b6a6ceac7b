#------------------------------------------------------------------------------
# spice.tcl   decks and ngspice runs for command benches
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval spice {
  variable root [pwd]
  variable top  [file join [pwd] cells cloq.spice]
}

proc spice::env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "environment variable $name is not set"
  }
  return $::env($name)
}

proc spice::slurp {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc spice::spit {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# corner header
# The trim search runs at 27 C and 1.2 V with the corner's process and seed,
# so only the .temp and vdd lines are rewritten.
proc spice::header {{temp ""} {vdd ""}} {
  set text [slurp [env SIGNOFF_HEADER]]
  if {$temp ne ""} {
    if {![regsub -line {^\.temp\s+\S+\s*$} $text ".temp $temp" text]} {
      error "header has no .temp line"
    }
  }
  if {$vdd ne ""} {
    if {![regsub -line {^\.param\s+vdd\s*=\s*\S+\s*$} $text ".param vdd=$vdd" text]} {
      error "header has no vdd line"
    }
  }
  return $text
}

proc spice::corner_vdd {} {
  set vdd [env SIGNOFF_VDD]
  if {![string is double -strict $vdd]} {
    error "SIGNOFF_VDD is not a number: $vdd"
  }
  return $vdd
}

# Whether the core arrives drawn: its extracted netlist is flat, with no
# cloq_ladder inside, and its nodes carry the instance path joined by "_".
proc spice::core_extracted {text} {
  return [expr {![regexp -nocase -line {^\.subckt\s+cloq_ladder\s} $text]}]
}

# kit cells
# The netlist signoff gives a command holds only the kit cells that the listed
# blocks use; the top level and the fixture add buffers and flip-flops, whose
# subcircuits are copied here from the kit's file when the netlist lacks them.
proc spice::kit_cells {netlist names} {
  set kit [slurp [env PDK_ROOT]/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
  set text ""
  foreach name $names {
    if {[regexp -nocase -line "^\\.subckt\\s+$name\\s" $netlist]} continue
    lassign [subckt_range $kit $name] first last
    append text [string range $kit $first $last] \n
  }
  return $text
}

# Character range of a subcircuit, from its .subckt line to the end of its
# .ends line.
proc spice::subckt_range {text name} {
  if {![regexp -nocase -line -indices "^\\.subckt\\s+$name\\s" $text start]} {
    error "no subcircuit $name"
  }
  set first [lindex $start 0]
  set last [string first "\n.ends" [string tolower $text] $first]
  if {$last < 0} {
    error "subcircuit $name has no .ends"
  }
  set end [string first "\n" $text [expr {$last + 1}]]
  if {$end < 0} {
    set end [string length $text]
  }
  return [list $first [expr {$end - 1}]]
}

# inert devices
# A MOS device whose drain, gate, source and bulk share one net (the dummy
# rings of the core's arrays) has no voltage across any terminal pair, so it
# carries no current and no charge. Such devices are left out of the netlist
# that ngspice solves, which saves a sixth of every run with the drawn core
# and moves no node. The kit draws mismatch in netlist order, so a mismatch
# sample gives the devices after the first one left out other draws of the
# same distribution. Returns the netlist without them and their count.
proc spice::drop_inert {text} {
  set kept {}
  set dropped 0
  set lines [split $text \n]
  set count [llength $lines]
  for {set i 0} {$i < $count} {} {
    set group [list [lindex $lines $i]]
    incr i
    while {$i < $count && [string index [string trimleft [lindex $lines $i]] 0] eq "+"} {
      lappend group [lindex $lines $i]
      incr i
    }
    set words [regexp -all -inline {\S+} [lindex $group 0]]
    foreach line [lrange $group 1 end] {
      lappend words {*}[regexp -all -inline {\S+} [string range [string trimleft $line] 1 end]]
    }
    lassign $words name drain gate source bulk model
    if {[string match -nocase x* $name] && [regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} $model]
        && [string equal -nocase $drain $gate] && [string equal -nocase $drain $source]
        && [string equal -nocase $drain $bulk]} {
      incr dropped
      continue
    }
    lappend kept {*}$group
  }
  return [list [join $kept \n] $dropped]
}

# The signoff netlist less its inert devices, written once into the run
# folder, and the kit cells it lacks. The first call prints the count left
# out.
proc spice::solved_netlist {} {
  variable solved
  set source [env SIGNOFF_NETLIST]
  if {![info exists solved] || ![dict exists $solved $source]} {
    lassign [drop_inert [slurp $source]] text dropped
    if {![info exists solved]} {
      puts "inert_devices = $dropped"
    }
    set netlist [file join [env SIGNOFF_DIR] [file rootname [file tail $source]].solved.spice]
    spit $netlist $text
    dict set solved $source [list $netlist [kit_cells $text {sg13g2_buf_1 sg13g2_dfrbp_1}]]
  }
  return [dict get $solved $source]
}

# one ngspice run
# Writes NAME.sp in the run folder with the header, the signoff netlist less
# its inert devices and the top level (spice::top), runs it on one thread and
# returns the log. A non-zero exit, an error line or a failed measure stops
# the bench, except lines matching one of the tolerated patterns, whose
# caller must check the outcome itself. Those lines are left out of the log
# returned.
proc spice::run {name header body {tolerated {}}} {
  variable top
  set dir [env SIGNOFF_DIR]
  set pdk [env PDK_ROOT]/ihp-sg13g2/libs.tech/ngspice/osdi
  set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
  foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    append init "osdi $pdk/$model.osdi\n"
  }
  spit [file join $dir .spiceinit] $init

  lassign [solved_netlist] netlist kit
  set deck "* cloq $name\n$header\n.include $netlist\n$kit\n.include $top\n$body\n.end\n"
  set path [file join $dir $name.sp]
  spit $path $deck

  set log [file join $dir $name.log]
  set status [catch {exec sh -c "cd '$dir' && ngspice -b '$path' > '$log' 2>&1"} message]
  set text [expr {[file exists $log] ? [slurp $log] : ""}]
  if {$status} {
    error "ngspice failed on $name: $message"
  }
  set kept {}
  foreach line [split $text \n] {
    set known 0
    foreach pattern $tolerated {
      if {[regexp -nocase $pattern $line]} {
        set known 1
      }
    }
    if {$known} continue
    if {[regexp -nocase {^\s*(error\M|fatal|.*\mmeas.*\mfailed\M|.*aborted|.*timestep too small)} $line]} {
      error "ngspice on $name: [string trim $line]"
    }
    lappend kept $line
  }
  return [join $kept \n]
}

# One run on a list of swept values, run once more on values 0.2% higher
# when it fails: at a few mismatch samples one operating point is out of
# reach of Newton, gmin and source stepping, and the shifted grid misses it.
# deck is a command prefix that turns the values into the deck's body.
# Returns the values used and the number of reruns.
proc spice::run_shifted {name header deck values} {
  set retries 0
  while {[catch {run $name $header [{*}$deck $values]} message]} {
    if {[incr retries] > 1} {
      error $message
    }
    set values [lmap value $values {expr {$value * 1.002}}]
  }
  return [list $values $retries]
}

#------------------------------------------------------------------------------
# plots.tcl   datasheet plots from a sign-off run and the records
#------------------------------------------------------------------------------
# tclsh doc/plots.tcl [RUN [LABEL]]   RUN: the spec folder of a whole signoff
# run, build/signoff/cloq/spec by default; LABEL names it in the titles.
# Writes doc/plot_*.png through gnuplot.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib records.tcl]

set run [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff cloq spec]}]]
set run_label [expr {[llength $argv] > 1 ? [lindex $argv 1] : "signoff run"}]
set work [file join $root build plots]
file mkdir $work
set corners {typical slow_cold fast_hot}

proc gnuplot {script} {
  global work
  set path [file join $work plot.gp]
  spice::spit $path $script
  exec gnuplot $path
}

set style "set terminal pngcairo size 640,420 font 'DejaVu Sans,10'\nset termoption noenhanced\nset grid\nset key top left\n"

#==============================================================================
# Code against input, both signs
#==============================================================================
set transfer [file join $root records model_transfer.csv]
if {![file readable $transfer]} {
  error "missing $transfer: run make model-transfer"
}
set data ""
foreach line [split [spice::slurp $transfer] \n] {
  if {[regexp {^(-?[0-9.]+),([01]),([0-7])$} $line -> input sign code]} {
    append data "$input [expr {$sign ? $code : -$code}]\n"
  }
}
spice::spit [file join $work transfer.dat] $data
set values [records::run_values [file join $run model typical]]
set trips ""
foreach label {pos neg} direction {1 -1} {
  for {set k 1} {$k <= 7} {incr k} {
    append trips "[expr {$direction * [dict get $values trip_${label}${k}_ua]}] [expr {$direction * ($k - 0.5)}]\n"
  }
}
spice::spit [file join $work trips.dat] $trips
gnuplot "$style
set output '[file join $root doc plot_transfer.png]'
set title 'Model transfer and the transistor trips of the model bench, $run_label, typical'
set xlabel 'IIN (uA)'
set ylabel 'signed code (SIGN ? CODE : -CODE)'
set xrange \[-12.5:12.5\]
set yrange \[-7.5:7.5\]
set ytics 1
plot '[file join $work transfer.dat]' with steps lw 2 title 'model, typical', \\
     '[file join $work trips.dat]' with points pt 7 ps 0.8 title 'transistor trips, typical'
"

#==============================================================================
# Threshold error of every mismatch sample
#==============================================================================
set plot_lines {}
set index 0
foreach corner $corners {
  set data ""
  for {set sample 1} {$sample <= 20} {incr sample} {
    set values [records::run_values [file join $run thresholds ${corner}_sample_$sample]]
    measure::require $values {error_pct}
    append data "$sample [dict get $values error_pct]\n"
  }
  spice::spit [file join $work mismatch_$corner.dat] $data
  lappend plot_lines "'[file join $work mismatch_$corner.dat]' using (\$1 + [expr {($index - 1) * 0.2}]):2 with points pt [expr {5 + 2 * $index}] title '$corner'"
  incr index
}
gnuplot "$style
set output '[file join $root doc plot_mismatch.png]'
set title 'Thresholds bench, $run_label, schematic blocks, extracted core'
set xlabel 'mismatch sample (seed)'
set ylabel 'worst threshold error after trim (%)'
set xrange \[0:21\]
set xtics 1
set yrange \[0:22\]
set key top right
set arrow from 0,4 to 21,4 nohead lw 2 dt 2
set label 'limit 4%' at 0.5,5
plot [join $plot_lines {, }]
"

#==============================================================================
# Decision time against threshold
#==============================================================================
set plot_lines {}
set index 0
foreach corner $corners {
  set values [records::run_values [file join $run decision $corner]]
  foreach label {pos neg} {
    set data ""
    for {set k 1} {$k <= 7} {incr k} {
      measure::require $values [list time_${label}${k}_us]
      append data "[lindex $measure::thresholds_ua [expr {$k - 1}]] [dict get $values time_${label}${k}_us]\n"
    }
    spice::spit [file join $work decision_${corner}_$label.dat] $data
    lappend plot_lines "'[file join $work decision_${corner}_$label.dat]' with linespoints lc [expr {$index + 1}] dt [expr {$label eq "pos" ? 1 : 2}] pt 7 title '$corner, $label'"
  }
  incr index
}
gnuplot "$style
set output '[file join $root doc plot_decision.png]'
set title 'Decision bench, $run_label, schematic blocks, extracted core'
set xrange \[0.4:11\]
set xlabel 'threshold (uA)'
set ylabel 'decision time, step to 1.1 x threshold (us)'
set logscale x
set xtics (0.5, 1, 1.75, 3, 4.5, 6, 9)
set yrange \[0:4.5\]
set key top right
set arrow from 0.45,2 to 10,2 nohead lw 2 dt 2
set label 'limit 2 us' at 0.5,2.2
plot [join $plot_lines {, }]
"
puts "plots written from $run"

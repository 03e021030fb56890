#!/usr/bin/env tclsh
# Draws the datasheet's curves into doc/plots through gnuplot, from the data that the benches of
# signoff/plots/arnica_slew_plots.toml write into their run folders. Run by `make plots`.

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build signoff]
set plots [file join $root doc plots]
set corners {tt ss_cold ss_hot ff_cold}
set colours {tt #0060c0 ss_cold #00a0a0 ss_hot #d06000 ff_cold #c00020}

# a bench's data file in its run folder, which must hold rows of the expected width
proc data {out bench corner columns} {
  global runs
  set path [file join $runs $out spec $bench $corner $bench.data]
  if {![file exists $path] || [file size $path] == 0} {
    error "plots: no data in $path"
  }
  set fh [open $path]
  set first [gets $fh]
  close $fh
  if {[llength $first] != $columns || ![string is double -strict [lindex $first end]]} {
    error "plots: $path does not hold $columns columns of numbers"
  }
  return $path
}

# a figure that a bench printed as "name = value" in its run log
proc figure {out bench corner name} {
  global runs
  set path [file join $runs $out spec $bench $corner run.log]
  set fh [open $path]
  set text [read $fh]
  close $fh
  if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
    error "plots: $path prints no $name"
  }
  return $value
}

# runs gnuplot on a script; a warning (such as a file with no valid points) fails too
proc gnuplot {name script} {
  global plots
  set png [file join $plots $name.png]
  set head "set terminal pngcairo size 800,600 font 'Sans,10' noenhanced\nset output '$png'\n"
  if {[catch {exec gnuplot << "$head$script"} message]} {
    file delete $png
    error "plots: gnuplot on $name: $message"
  }
  # A palette of 128 colours makes each picture about a third of its size.
  exec /usr/bin/convert $png -strip -colors 128 PNG8:$png
  puts "plots: wrote doc/plots/$name.png"
}

# step response and boost currents at the four corners
foreach {name edge direction} {settle_rise 3e-6 "Rising step, 0.5 to 2.5 V" settle_fall 6e-6 "Falling step, 2.5 to 0.5 V"} {
  set figure [expr {$name eq "settle_rise" ? "rise_us" : "fall_us"}]
  set out {}
  set current {}
  foreach corner $corners {
    set path [data plots-settle settle_wave $corner 4]
    set time [format %.2f [figure plots-settle settle_wave $corner $figure]]
    set colour [dict get $colours $corner]
    set x "((\$1 - $edge) * 1e6)"
    lappend out "'$path' using $x:2 with lines lw 1.5 lc rgb '$colour' title '$corner, within 5 mV after $time us'"
    lappend current "'$path' using $x:(\$3 * 1e6) with lines lw 1.5 lc rgb '$colour' notitle"
    lappend current "'$path' using $x:(-\$4 * 1e6) with lines lw 1.5 dt 2 lc rgb '$colour' notitle"
  }
  lappend current "NaN with lines lw 1.5 lc rgb 'black' title 'pull-up, from vdd_boost'"
  lappend current "NaN with lines lw 1.5 dt 2 lc rgb 'black' title 'pull-down, into vss_boost (negative)'"
  gnuplot $name "
    set multiplot layout 2,1 title \"$direction into 200 Ohm + 100 pF and 10 pF, 5 kOhm source\\nextracted leaves; tt, ss_cold, ss_hot, ff_cold\"
    set grid
    set xrange \[-0.2:2\]
    set key right center
    set ylabel 'out (V)'
    plot [join $out {, }]
    set xlabel 'time after the input edge (us)'
    set ylabel 'boost current (uA)'
    plot [join $current {, }]
    unset multiplot
  "
}

# loop gain, full load and 10 pF alone, at tt and at the corner of least margin
set gain {}
set phase {}
foreach corner {tt ff_cold} {
  set path [data plots-loop loop_wave $corner 5]
  set colour [dict get $colours $corner]
  set full [format %.1f [figure plots-loop loop_wave $corner pm_full_deg]]
  set pin [format %.1f [figure plots-loop loop_wave $corner pm_pin_deg]]
  lappend gain "'$path' using 1:2 with lines lw 1.5 lc rgb '$colour' title '$corner, full load: margin $full deg'"
  lappend gain "'$path' using 1:4 with lines lw 1.5 dt 2 lc rgb '$colour' title '$corner, 10 pF alone: margin $pin deg'"
  lappend phase "'$path' using 1:3 with lines lw 1.5 lc rgb '$colour' notitle"
  lappend phase "'$path' using 1:5 with lines lw 1.5 dt 2 lc rgb '$colour' notitle"
}
gnuplot loop "
  set multiplot layout 2,1 title \"Loop gain, broken at fb, input at 2.5 V\\nextracted leaves; tt and ff_cold\"
  set grid
  set logscale x
  set format x '%.0s%c'
  set xrange \[0.1:1e9\]
  set ylabel 'loop gain (dB)'
  set key left bottom
  plot [join $gain {, }]
  set xlabel 'frequency (Hz)'
  set ylabel 'phase (deg)'
  set yrange \[-200:20\]
  set ytics 45
  plot [join $phase {, }], -180 with lines lc rgb 'gray' notitle
  unset multiplot
"

# boost current against the input difference, loop open
set path [data plots-dead-zone dead_zone_wave tt 8]
set curves {}
foreach cm {0.5 1.5 2.5} column {3 5 7} colour {#0060c0 #00a000 #c00020} {
  lappend curves "'$path' using (\$2 * 1e3):(\$$column * 1e6) with lines lw 1.5 lc rgb '$colour' title 'inp, fb and out at $cm V'"
  lappend curves "'$path' using (\$2 * 1e3):(-\$[expr {$column + 1}] * 1e6) with lines lw 1.5 lc rgb '$colour' notitle"
}
gnuplot dead_zone "
  set title \"Boost current against inp minus fb, ramped at 0.5 mV/us; loop open, fb and out held at the common mode\\nextracted leaves; tt\"
  set grid
  set xrange \[-150:150\]
  set xlabel 'inp minus fb (mV)'
  set ylabel 'boost current (uA): pull-up positive, pull-down negative'
  set key left top
  plot [join $curves {, }]
"

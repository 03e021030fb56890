#!/usr/bin/env tclsh
# Prints the capacitance of the wiring between the cells, net by net: the flat extraction of the
# drawn buffer less each leaf's own extraction on the ports that the net joins.
# Run after `signoff extract` of signoff/arnica_slew_drawn.toml and of each leaf's configuration.

set root [file dirname [file dirname [file normalize [info script]]]]

# total capacitance on each net of an extracted netlist, coupling counted on both nets
proc net_capacitance {cell} {
  global root
  set path [file join $root build extracted $cell.spice]
  if {![file exists $path]} {
    puts stderr "wire_loads: no $path; run signoff extract first"
    exit 1
  }
  set total {}
  set fh [open $path]
  foreach line [split [read $fh] \n] {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
      if {![string is double -strict $value]} {
        puts stderr "wire_loads: unreadable capacitor in $path: $line"
        exit 1
      }
      foreach net [list $a $b] {
        if {![dict exists $total $net]} {dict set total $net 0.0}
        dict set total $net [expr {[dict get $total $net] + $value}]
      }
    }
  }
  close $fh
  return $total
}

# leaf ports on each net between the cells
set joins {
  vbp {bias amplifier detector boost}
  vbn {bias boost}
  en_n {bias amplifier detector}
  inp {amplifier detector}
  fb {amplifier detector}
  pull_up_n {detector boost}
  pull_down {detector boost}
  out {amplifier boost}
}

set flat [net_capacitance arnica_slew]
foreach cell {bias amplifier detector boost} {
  set leaf($cell) [net_capacitance $cell]
}
foreach {net cells} $joins {
  if {![dict exists $flat $net]} {
    puts stderr "wire_loads: no net $net in the flat extraction"
    exit 1
  }
  set wiring [dict get $flat $net]
  foreach cell $cells {
    if {[dict exists $leaf($cell) $net]} {
      set wiring [expr {$wiring - [dict get $leaf($cell) $net]}]
    }
  }
  puts [format "%-10s %6.1f fF" $net [expr {$wiring * 1e15}]]
}

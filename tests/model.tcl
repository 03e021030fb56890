#!/usr/bin/env tclsh
# Tests of the model bench's own measurements: the line through two boost points, the worse
# settling error, the deck runner's checks, and the sweep's table.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work
set env(SIGNOFF_DIR) $work
set env(SIGNOFF_HEADER) [file join $work header.spice]
set env(SIGNOFF_NETLIST) [file join $work cells.spice]
foreach file [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
  set fh [open $file w]
  puts $fh "* empty"
  close $fh
}
cd $root
source [file join $root benches model blocks.tcl]

set passed 0
set missed 0
proc report {name problem} {
  if {$problem eq ""} {
    puts "pass $name"
    incr ::passed
  } else {
    puts "FAIL $name: $problem"
    incr ::missed
  }
}

# a list of numbers against the expected ones, each within its tolerance
proc expect {name script values tolerance} {
  if {[catch {uplevel #0 $script} got]} { return [report $name "it failed: $got"] }
  foreach have $got want $values {
    if {![string is double -strict $have] || abs($have - $want) > $tolerance} {
      return [report $name "got $got, expected $values"]
    }
  }
  report $name ""
}

proc expect_failure {name script} {
  if {[catch {uplevel #0 $script} got]} { return [report $name ""] }
  report $name "expected a failure, got $got"
}

# line through the 20 and 60 uA points: 2 mS, foot at 50 mV
expect line_foot_known {line_foot 0.060 0.080} {0.050 2e-3} 1e-9
expect_failure line_foot_swapped {line_foot 0.080 0.060}

# the worse edge, with the larger error on either edge
set transistors {rise_us 1.0 fall_us 0.5}
expect settle_error_rise_worse {dict get [settle_error {rise_us 1.2 fall_us 0.525} $transistors] worst} 20 1e-9
expect settle_error_fall_worse {dict get [settle_error {rise_us 1.05 fall_us 0.4} $transistors] worst} 20 1e-9
expect settle_error_edges {set e [settle_error {rise_us 0.9 fall_us 0.55} $transistors]; list [dict get $e rise] [dict get $e fall]} {10 10} 1e-9
expect_failure settle_error_missing {settle_error {rise_us 1.0} $transistors}

# The worst small step, with the larger error on the first step and on the second, and a
# step without its transistor run.
set steps_first {1.75 {model {rise_us 0.6 fall_us 0.2} transistors {rise_us 0.5 fall_us 0.2}} 1.58 {model {rise_us 0.21 fall_us 0.2} transistors {rise_us 0.2 fall_us 0.2}}}
set steps_second {1.75 {model {rise_us 0.5 fall_us 0.21} transistors {rise_us 0.5 fall_us 0.2}} 1.58 {model {rise_us 0.2 fall_us 0.1} transistors {rise_us 0.2 fall_us 0.2}}}
expect small_steps_first_worse {dict get [small_steps_error $steps_first] worst} 20 1e-9
expect small_steps_second_worse {dict get [small_steps_error $steps_second] worst} 50 1e-9
expect small_steps_each {set e [small_steps_error $steps_second]; list [dict get $e 1.75 fall] [dict get $e 1.58 rise]} {5 0} 1e-9
expect_failure small_steps_missing {small_steps_error {1.75 {model {rise_us 0.6 fall_us 0.2}}}}


# the deck runner: a printed figure, a failed measure and a missing figure
set deck "v1 a 0 2.5\n.control\necho init \$num_threads \$ngbehavior\nop\nlet level = v(a)\nprint level\n.endc\n.end"
expect simulate_known {dict get [simulate known $deck level] level} 2.5 1e-9
set broken "v1 a 0 2.5\n.control\necho init \$num_threads \$ngbehavior\ntran 1n 10n\nmeas tran crossing when v(a)=9\nlet level = crossing\nprint level\n.endc\n.end"
expect_failure simulate_failed_measure {simulate broken $broken level}
expect_failure simulate_missing_figure {simulate missing $deck other}

# The sweep's table: unequal worst steps in both orders of the corners, and a missing corner.
proc write_tables {folder tables} {
  foreach {corner rows} $tables {
    file mkdir [file join $folder $corner]
    set fh [open [file join $folder $corner sweep.csv] w]
    puts $fh "corner,view,start_v,final_v,settle_us,model_error_pct,status\n[join $rows \n]"
    close $fh
  }
}
proc sweep {folder} {
  set table [file join $folder out.csv]
  set status [catch {exec tclsh [file join $::root tools sweep.tcl] $folder $table} text]
  return [list $status $text]
}
set corners {tt ss_cold ss_hot ff_cold ff_hot}
foreach {name slow} {sweep_worst_first tt sweep_worst_last ff_cold} {
  set folder [file join $work $name]
  set tables {}
  foreach corner $corners {
    set time [expr {$corner eq $slow ? 0.9 : 0.5}]
    set error [expr {$corner eq $slow ? 40 : 10}]
    lappend tables $corner [list "$corner,model,0.5,2.5,$time,,settled" "$corner,transistors,0.5,2.5,0.7,$error,settled"]
  }
  write_tables $folder $tables
  lassign [sweep $folder] status text
  if {$status} {
    report $name "the sweep table failed: $text"
  } elseif {![string match "*slowest model step 0.9 us ($slow 0.5 to 2.5 V)*largest model error on the transistor steps 40 % ($slow 0.5 to 2.5 V)*" $text]} {
    report $name "it printed: $text"
  } else {
    report $name ""
  }
}
set folder [file join $work sweep_missing]
write_tables $folder {tt {"tt,model,0.5,2.5,0.5,,settled"}}
if {[lindex [sweep $folder] 0]} { report sweep_missing_corner "" } else { report sweep_missing_corner "a missing corner passed" }
set folder [file join $work sweep_unsettled]
set tables {}
foreach corner $corners { lappend tables $corner [list "$corner,model,0.5,2.5,,,failed: no settling"] }
write_tables $folder $tables
if {[lindex [sweep $folder] 0] && [file exists [file join $folder out.csv]]} {
  report sweep_unsettled ""
} else {
  report sweep_unsettled "an unsettled step passed, or its table was not written"
}

puts "$passed passed, $missed failed"
exit [expr {$missed > 0}]

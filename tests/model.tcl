#!/usr/bin/env tclsh
# Tests of the model bench's own measurements: the line through two boost points, the worse
# settling error, the deck runner's checks, the stage's elements, the diodes' and clamps' laws,
# the loop's error and the sweep's table.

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

# A long figure name, which ngspice prints with no space before its equals sign
set deck "v1 a 0 2.5\n.control\necho init \$num_threads \$ngbehavior\nop\nlet transfer_real_100meg = v(a)\nprint transfer_real_100meg\n.endc\n.end"
expect simulate_long_name {dict get [simulate long $deck transfer_real_100meg] transfer_real_100meg} 2.5 1e-9

# The stage deck's admittances made from known elements: gm2 2 mS, Rz 6 kOhm, Cc 5 pF,
# Cgo 0.2 pF, the gate 0.5 pF and 0.3 uS, out 1 pF and 10 uS, the mirror 70 uS and 1.5 pF,
# the channel charge 0.4 pF, the detector's diode 45 uS and 1.3 pF.
proc admittances {elements} {
  dict with elements {}
  set values [dict create]
  foreach frequency {1k 10meg 100meg 1g} hertz {1e3 1e7 1e8 1e9} {
    set w [expr {2 * acos(-1) * $hertz}]
    # jw Cc / (1 + jw Rz Cc), then jw Cgo beside it
    set x [expr {$w * $rz * $cc}]
    set branch_real [expr {$w * $cc * $x / (1 + $x * $x)}]
    set branch_imag [expr {$w * $cc / (1 + $x * $x) + $w * $gate_out}]
    foreach {name real imag} [list \
      gate [expr {$gate_conductance + $branch_real}] [expr {$w * $gate_capacitance + $branch_imag}] \
      transfer [expr {$branch_real - $gm2}] $branch_imag \
      out [expr {$out_conductance + $branch_real}] [expr {$w * $out_capacitance + $branch_imag}] \
      mirror $mirror_conductance [expr {$w * $mirror_capacitance}] \
      feed [expr {-$mirror_conductance}] [expr {$w * $channel_feed}] \
      detector $detector_mirror_conductance [expr {$w * $detector_mirror_capacitance}]] {
      dict set values ${name}_real_$frequency $real
      dict set values ${name}_imag_$frequency $imag
    }
  }
  return $values
}
set elements {gm2 2e-3 rz 6e3 cc 5e-12 gate_out 0.2e-12 gate_capacitance 0.5e-12 gate_conductance 0.3e-6
  out_capacitance 1e-12 out_conductance 10e-6 mirror_conductance 70e-6 mirror_capacitance 1.5e-12
  channel_feed 0.4e-12 detector_mirror_conductance 45e-6 detector_mirror_capacitance 1.3e-12}
set names {gm2 rz cc gate_out gate_capacitance out_capacitance mirror_capacitance channel_feed detector_mirror_capacitance}
set known [admittances $elements]
expect stage_elements_known {set e [stage_elements $known]; lmap name $names {expr {[dict get $e $name] / [dict get $elements $name]}}} [lrepeat [llength $names] 1] 0.01
expect_failure stage_elements_no_gain {stage_elements [dict set known transfer_real_1k 1e-3]}
expect_failure stage_elements_missing {stage_elements [dict remove $known out_imag_100meg]}

# a square-law diode of threshold 0.8 V and beta 100 uA/V2, through its points in both orders
expect diode_law_known {diode_law 1e-6 [expr {0.8 + sqrt(2e-6 / 100e-6)}] 4e-6 [expr {0.8 + sqrt(8e-6 / 100e-6)}]} {0.8 100e-6} 1e-9
expect diode_law_swapped {diode_law 4e-6 [expr {0.8 + sqrt(8e-6 / 100e-6)}] 1e-6 [expr {0.8 + sqrt(2e-6 / 100e-6)}]} {0.8 100e-6} 1e-9
expect_failure diode_law_falling {diode_law 1e-6 1.0 4e-6 0.9}

# A clamp of level 0.8 V, beta 250 uA/V2 and limit 10 uA, and one that grows away from its rail
expect clamp_law_known {clamp_law 10e-6 [expr {0.8 - sqrt(2e-6 / 250e-6)}] [expr {0.8 - sqrt(8e-6 / 250e-6)}]} {0.8 250e-6} 1e-9
expect_failure clamp_law_reversed {clamp_law 10e-6 0.5 0.6}
expect_failure clamp_law_no_limit {clamp_law 0 0.7 0.6}

# The loop against the transistors': the worse load on frequency and on margin, each way round.
set transistor_loop {ugf_full_mhz 2.0 pm_full_deg 60 ugf_pin_mhz 2.5 pm_pin_deg 80}
expect loop_error_full_worse {set e [loop_error {ugf_full_mhz 2.2 pm_full_deg 64 ugf_pin_mhz 2.5 pm_pin_deg 79} $transistor_loop]; list [dict get $e frequency_pct] [dict get $e margin_deg]} {10 4} 1e-9
expect loop_error_pin_worse {set e [loop_error {ugf_full_mhz 2.0 pm_full_deg 59 ugf_pin_mhz 2.25 pm_pin_deg 75} $transistor_loop]; list [dict get $e frequency_pct] [dict get $e margin_deg]} {10 5} 1e-9
expect_failure loop_error_missing {loop_error {ugf_full_mhz 2.0 pm_full_deg 60} $transistor_loop}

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

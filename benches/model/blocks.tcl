# Block decks that give the model its parameters, and the settle decks of the model and the
# transistors, for benches/model/model.tcl and benches/model/sweep.tcl.

set root [pwd]
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set osdi [file join $root build model arnica_slew.osdi]

# Cc as drawn, four MIM units, which the model shares
set cc 5.2e-12

proc fail {message} {
  puts stderr "model: $message"
  exit 1
}

# ngspice start-up, the lines that signoff gives its own runs
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init
set env(SPICE_USERINIT_DIR) $folder
cd $folder
if {![file exists $osdi]} { fail "no compiled model at $osdi" }

# Runs one deck in the run folder and returns what it prints as name = value.
# A deck that stops, reports an error or a failed measure, or misses a figure raises an error.
proc simulate {name body figures} {
  global folder
  set deck [file join $folder $name.sp]
  set file [open $deck w]
  puts $file "* $name\n$body"
  close $file
  set status [catch {exec -ignorestderr ngspice -b $deck 2>@1} log]
  set file [open [file join $folder $name.log] w]
  puts $file $log
  close $file
  if {$status} { error "$name: ngspice stopped; see $name.log" }
  if {![regexp -line {^init 1 hsa\s*$} $log]} { error "$name: ngspice did not read the run folder's .spiceinit" }
  foreach line [split $log \n] {
    if {[regexp {^\s*Error|failed!|[Ss]ingular matrix|[Tt]imestep too small} $line]} {
      error "$name: $line"
    }
  }
  set values [dict create]
  foreach {- key value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} $log] {
    if {[string is double -strict $value]} { dict set values $key $value }
  }
  foreach figure $figures {
    if {![dict exists $values $figure]} { error "$name: no $figure in $name.log" }
  }
  return $values
}

# header, leaves and top level of the transistor decks
proc circuit {} {
  global header netlist root
  return ".include $header\n.include $netlist\n.include $root/spice/arnica_slew.spice"
}

proc reference {} {
  return "iref vdd ibias 10u\nrref vdd ibias 5meg\nven en 0 {vdd}\nxbias vdd 0 ibias en vbp vbn en_n bias"
}

# gain-bandwidth: open-loop gain times frequency well above the dominant pole and
# well below the second, at mid-range
proc measure_gbw {} {
  set values [simulate amplifier_gbw "[circuit]
vdd vdd 0 {vdd}
[reference]
vin source 0 dc 1.5 ac 1
rsource source inp 5k
xamplifier vdd 0 inp fb out vbp en_n amplifier
rclose out fb 1g
chold fb 0 1
rload out line 200
cline line 0 100p
cpin out 0 10p
.control
echo init \$num_threads \$ngbehavior
save v(out) v(inp) v(fb)
ac dec 20 1k 100k
let gain = mag(v(out) / (v(inp) - v(fb)))
meas ac gain_low find gain at=10k
meas ac gain_high find gain at=40k
let gbw_mhz = gain_low * 10k / 1e6
let gbw_high_mhz = gain_high * 40k / 1e6
print gbw_mhz gbw_high_mhz
.endc
.end" {gbw_mhz gbw_high_mhz}]
  return $values
}

# Linear slew of the follower into the pin's 10 pF, where I2 does not limit it, read away
# from the kicks of each edge, and the second-stage gate at rest. On a fall the pair's
# common source stays with inp, so that slew is the tail's own. On a rise it follows out,
# and charging it takes the difference. The 2 V input edge lifts the common source through
# the inp side's gate capacitance, and the share that it lifts is tail_jump.
proc measure_slew {} {
  simulate amplifier_slew "[circuit]
vdd vdd 0 {vdd}
[reference]
vin source 0 pwl(0 0.5 2u 0.5 2.01u 2.5 5u 2.5 5.01u 0.5 8u 0.5)
rsource source inp 5k
xamplifier vdd 0 inp out out vbp en_n amplifier
cpin out 0 10p
.control
echo init \$num_threads \$ngbehavior
save v(out) v(xamplifier.gate) v(xamplifier.tail)
tran 2n 8u
meas tran gate_rest_v avg v(xamplifier.gate) from=1.5u to=2u
meas tran tail_rest avg v(xamplifier.tail) from=1.5u to=2u
meas tran tail_peak max v(xamplifier.tail) from=2u to=2.05u
let tail_jump = (tail_peak - tail_rest) / 2
[slew slew_rise_v_us 1.2 1.8 2u 5u]
[slew slew_fall_v_us 1.6 1.0 5u 8u]
print slew_rise_v_us slew_fall_v_us gate_rest_v tail_jump
.endc
.end" {slew_rise_v_us slew_fall_v_us gate_rest_v tail_jump}
}

# control lines that read the slew of out from one level to another within a window
proc slew {name from to start stop} {
  return "let level_from = $from\nlet level_to = $to\nlet t_start = $start\nlet t_stop = $stop\n.include $::root/benches/measure/slew.ctl\nlet $name = slew_v_us"
}

# class-A limit: what the second stage sources with its gate driven off, out held mid-range
proc measure_class_a {} {
  simulate amplifier_class_a "[circuit]
vdd vdd 0 {vdd}
[reference]
vin inp 0 1.8
vfb fb 0 1.5
vout out 0 1.5
xamplifier vdd 0 inp fb out vbp en_n amplifier
.control
echo init \$num_threads \$ngbehavior
save i(vout)
tran 10n 4u
meas tran held avg i(vout) from=3u to=4u
let class_a_ua = held * 1e6
print class_a_ua
.endc
.end" {class_a_ua}
}

# Boost current against the input difference, with the loop open and fb and out held at
# each common mode. A line through the 20 and 60 uA points of each side gives its threshold
# and slope. The detector alone drives the boost, as in the dead-zone bench, since the
# amplifier does not take part and costs most of the time.
proc fixture {} {
  return ".subckt fixture vdd en level difference boost_supply boost_return
iref vdd ibias 10u
rref vdd ibias 5meg
xbias vdd 0 ibias en vbp vbn en_n bias
xdetector vdd 0 inp fb vbp en_n pull_up_n pull_down detector
xboost boost_supply boost_return 0 pull_up_n pull_down out boost
bout out 0 v = v(level)
bfb fb 0 v = v(level)
binp inp 0 v = v(level) + v(difference)
.ends
vdd vdd 0 {vdd}
ven en 0 {vdd}"
}

proc measure_boost {} {
  set body "[circuit]\n[fixture]\nvdifference difference 0 0\n"
  set saved {}
  set up_side {}
  set down_side {}
  set figures {}
  foreach common {0.5 1.5 2.5} {
    set tag [string map {. p} $common]
    append body "vlevel_$tag level_$tag 0 $common
xfixture_$tag vdd en level_$tag difference supply_$tag return_$tag fixture
vsupply_$tag supply_$tag 0 {vdd}
vreturn_$tag return_$tag 0 0
"
    lappend saved i(vsupply_$tag) i(vreturn_$tag)
    append up_side "let up = -i(vsupply_$tag)
meas dc up_first_$tag when up=20u rise=1
meas dc up_second_$tag when up=60u rise=1
print up_first_$tag up_second_$tag
"
    append down_side "let down = i(vreturn_$tag)
meas dc down_first_$tag when down=20u rise=1
meas dc down_second_$tag when down=60u rise=1
print down_first_$tag down_second_$tag
"
    lappend figures up_first_$tag up_second_$tag down_first_$tag down_second_$tag
  }
  # Each side is swept outwards from zero in 2 mV steps, between which the measures interpolate.
  set values [simulate boost "$body
.control
echo init \$num_threads \$ngbehavior
save $saved
dc vdifference 0 0.14 2m
$up_side
dc vdifference 0 -0.14 -2m
$down_side
.endc
.end" $figures]

  # The pull-down side is read as a magnitude, from its negative differences.
  foreach tag {0p5 1p5 2p5} {
    lassign [line_foot [dict get $values up_first_$tag] [dict get $values up_second_$tag]] width slope
    dict set values width_up_$tag $width
    dict set values gm_up_$tag $slope
    lassign [line_foot [expr {-[dict get $values down_first_$tag]}] [expr {-[dict get $values down_second_$tag]}]] width slope
    dict set values width_down_$tag $width
    dict set values gm_down_$tag $slope
  }
  return $values
}

# The foot and the slope of a straight line through the differences at which a boost current
# passes 20 and 60 uA. A second point not beyond the first is no such line.
proc line_foot {first second} {
  if {$second <= $first} { error "the 60 uA point ($second V) is not beyond the 20 uA point ($first V)" }
  set slope [expr {40e-6 / ($second - $first)}]
  return [list [expr {$first - 20e-6 / $slope}] $slope]
}

# each edge's relative error of the model against the transistors, in percent, and the worse
proc settle_error {model transistors} {
  set errors [dict create worst 0]
  foreach edge {rise fall} {
    foreach values [list $model $transistors] {
      if {![dict exists $values ${edge}_us]} { error "no ${edge}_us to compare" }
    }
    set measured [dict get $transistors ${edge}_us]
    set error [expr {abs([dict get $model ${edge}_us] - $measured) / $measured * 100}]
    dict set errors $edge $error
    if {$error > [dict get $errors worst]} { dict set errors worst $error }
  }
  return $errors
}

# each small step's errors, keyed by its final level, and the worst of them all
proc small_steps_error {steps} {
  set errors [dict create worst 0]
  dict for {final runs} $steps {
    foreach view {model transistors} {
      if {![dict exists $runs $view]} { error "no $view run of the step to $final V" }
    }
    set step [settle_error [dict get $runs model] [dict get $runs transistors]]
    dict set errors $final $step
    if {[dict get $step worst] > [dict get $errors worst]} { dict set errors worst [dict get $step worst] }
  }
  return $errors
}

# The saturated boost current each way, 0.8 V from mid-range, from a transient. Two more
# fixtures ramp fb and out at 3.75 V/us, as on a rising step: one with inp 0.8 V above
# them, so that only the well of the detector's common source is charged, and one with inp
# held at the step's end, so that the inp side's gate is charged too. The pull-up current
# that each ramp takes, over its slope, is a drag in farads. A last copy of the detector,
# on its own supply at rest, draws its tail and both comparator sources, 44 + 27 + 17 units
# of the tail's 44, so half its current is I_det.
proc measure_boost_full {} {
  simulate boost_full "[circuit]
[fixture]
vlevel level 0 1.5
vdifference difference 0 pwl(0 0 0.5u 0 0.51u 0.8 2u 0.8 2.01u -0.8 3.5u -0.8)
xfixture vdd en level difference supply return fixture
vsupply supply 0 {vdd}
vreturn return 0 0
vramp ramp 0 pwl(0 0.5 1.5u 0.5 1.9u 2 3.5u 2)
vhigh high 0 0.8
xmoving vdd en ramp high moving_supply moving_return fixture
vmoving_supply moving_supply 0 {vdd}
vmoving_return moving_return 0 0
vheld_ramp held_ramp 0 pwl(0 0.5 1.5u 0.5 1.86u 1.85 3.5u 1.85)
bheld held 0 v = 2.5 - v(held_ramp)
xheld vdd en held_ramp held held_supply held_return fixture
vheld_supply held_supply 0 {vdd}
vheld_return held_return 0 0
vdetector detector_supply 0 {vdd}
iref_rest vdd ibias_rest 10u
rref_rest vdd ibias_rest 5meg
xbias_rest vdd 0 ibias_rest en vbp_rest vbn_rest en_n_rest bias
xdetector_rest detector_supply 0 level level vbp_rest en_n_rest up_rest down_rest detector
xboost_rest vdd 0 0 up_rest down_rest level boost
.control
echo init \$num_threads \$ngbehavior
save i(vsupply) i(vreturn) i(vmoving_supply) i(vheld_supply) i(vdetector)
tran 5n 3.5u
let up = -i(vsupply)
let down = i(vreturn)
let moving = -i(vmoving_supply)
let held = -i(vheld_supply)
meas tran up_full avg up from=1.5u to=2u
meas tran down_full avg down from=3u to=3.5u
meas tran moving_before avg moving from=1.2u to=1.5u
meas tran moving_during avg moving from=1.6u to=1.8u
meas tran moving_after avg moving from=3.2u to=3.5u
meas tran held_before avg held from=1.2u to=1.5u
meas tran held_during avg held from=1.6u to=1.8u
meas tran held_after avg held from=3.2u to=3.5u
meas tran detector_current avg i(vdetector) from=1u to=1.5u
let boost_up_ua = up_full * 1e6
let boost_down_ua = down_full * 1e6
let well_drag_pf = ((moving_before + moving_after) / 2 - moving_during) / 3.75e6 * 1e12
let gate_drag_pf = ((held_before + held_after) / 2 - held_during) / 3.75e6 * 1e12
let detector_tail_ua = -detector_current / 2 * 1e6
print boost_up_ua boost_down_ua well_drag_pf gate_drag_pf detector_tail_ua
.endc
.end" {boost_up_ua boost_down_ua well_drag_pf gate_drag_pf detector_tail_ua}
}

# all supply current at rest, reference included
proc measure_quiescent {} {
  simulate quiescent "[circuit]
.include $::root/benches/buffer.inc
ven en 0 {vdd}
vin source 0 1.5
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
.include $::root/benches/full_load.inc
.control
echo init \$num_threads \$ngbehavior
save i(vdd) i(vboost)
tran 10n 12u
let supply = -(i(vdd) + i(vboost))
meas tran supply_late avg supply from=10u to=12u
let quiescent_ua = supply_late * 1e6
print quiescent_ua
.endc
.end" {quiescent_ua}
}

# every block figure of the corner, as the model's parameters
proc characterise {} {
  global cc
  set gbw [measure_gbw]
  set slew [measure_slew]
  set class_a [measure_class_a]
  set boost [measure_boost]
  set boost_full [measure_boost_full]
  set quiescent [measure_quiescent]

  set parameters [dict create \
    cc $cc \
    gbw [expr {[dict get $gbw gbw_mhz] * 1e6}] \
    slew_rate [expr {[dict get $slew slew_fall_v_us] * 1e6}] \
    gate_rest [dict get $slew gate_rest_v] \
    class_a [expr {[dict get $class_a class_a_ua] * 1e-6}] \
    quiescent [expr {[dict get $quiescent quiescent_ua] * 1e-6}]]

  # The rise's drag is the well and the inp side's gate capacitance together, and the
  # share of the edge splits it between them.
  set drag [expr {$cc * ([dict get $slew slew_fall_v_us] / [dict get $slew slew_rise_v_us] - 1)}]
  set share [dict get $slew tail_jump]
  set gate_source [expr {$share * $drag / (1 - $share)}]
  dict set parameters gate_source $gate_source
  # A capacitance cannot be negative. The fit's small errors can make it so where Cc is not
  # the drawn one, and the model then refuses its card, so each is held at zero or above.
  dict set parameters tail_capacitance [expr {max(0.0, $drag - $gate_source)}]

  foreach tag {0p5 1p5 2p5} name {low middle high} {
    dict set parameters up_$name [dict get $boost width_up_$tag]
    dict set parameters down_$name [dict get $boost width_down_$tag]
  }

  # Each side's boost runs at K gm/2 beyond its edge up to K (I_det/2 - deltaI), so its
  # saturated current over its slope, plus its half-width, is I_det/gm. Both sides share
  # the pair, and the mid-range slopes stand for the whole range.
  set tail [expr {[dict get $boost_full detector_tail_ua] * 1e-6}]
  set up_slope [dict get $boost gm_up_1p5]
  set down_slope [dict get $boost gm_down_1p5]
  set up_full [expr {[dict get $boost_full boost_up_ua] * 1e-6}]
  set down_full [expr {[dict get $boost_full boost_down_ua] * 1e-6}]
  set overdrive [expr {($up_full / $up_slope + [dict get $boost width_up_1p5] + $down_full / $down_slope + [dict get $boost width_down_1p5]) / 2}]
  set gm [expr {$tail / $overdrive}]
  set ratio_up [expr {2 * $up_slope / $gm}]
  dict set parameters detector_tail $tail
  dict set parameters detector_gm $gm
  dict set parameters ratio_up $ratio_up
  dict set parameters ratio_down [expr {2 * $down_slope / $gm}]

  set well [expr {[dict get $boost_full well_drag_pf] * 1e-12 / $ratio_up}]
  dict set parameters detector_capacitance [expr {max(0.0, $well)}]
  dict set parameters detector_gate [expr {max(0.0, [dict get $boost_full gate_drag_pf] * 1e-12 / $ratio_up - $well)}]
  return $parameters
}

# the model card of one corner
proc card {parameters} {
  set card ".model buffer arnica_slew"
  dict for {name value} $parameters {
    append card "\n+ $name=[format %.6g $value]"
  }
  return $card
}

# a step from start to final and back, into the full load, settled as benches/settle.sp settles
proc step_source {start final} {
  return "vin source 0 pwl(0 $start 3u $start 3.01u $final 6u $final 6.01u $start 9u $start)"
}

proc settle_control {name {first {}}} {
  global root
  return ".control
$first
echo init \$num_threads \$ngbehavior
save v(out) i(vboost) i(vboost_return)
tran 2n 9u
let t_edge = 3u
let t_last = 5.7u
let t_end = 6u
.include $root/benches/measure/settle.ctl
let rise_us = settle_us
let t_edge = 6u
let t_last = 8.7u
let t_end = 9u
.include $root/benches/measure/settle.ctl
let fall_us = settle_us
print rise_us fall_us
wrdata $name.data v(out) i(vboost) i(vboost_return)
.endc
.end"
}

# The model's deck needs no kit, so it takes from the header only the simulator's options.
proc settle_model {name parameters start final} {
  global root osdi header
  set fh [open $header]
  set options [join [regexp -all -inline -line {^\.option.*$} [read $fh]] \n]
  close $fh
  simulate $name ".param vdd=$::env(SIGNOFF_VDD)
.temp $::env(SIGNOFF_TEMP)
$options
.include $root/benches/buffer.inc
ven en 0 {vdd}
[step_source $start $final]
ndut vdd 0 vdd_boost vss_boost ibias en inp out out buffer
[card $parameters]
.include $root/benches/full_load.inc
[settle_control $name "pre_osdi $osdi"]" {rise_us fall_us}
}

proc settle_transistors {name start final} {
  global root
  simulate $name "[circuit]
.include $root/benches/buffer.inc
ven en 0 {vdd}
[step_source $start $final]
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
.include $root/benches/full_load.inc
[settle_control $name]" {rise_us fall_us}
}

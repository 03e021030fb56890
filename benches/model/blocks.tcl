# Block decks that give the model its parameters, and the settle decks of the model and the
# transistors, for benches/model/model.tcl and benches/model/sweep.tcl.

set root [pwd]
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set osdi [file join $root build model arnica_slew.osdi]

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
  foreach {- key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $log] {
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

# one more buffer at rest for a deck, on its own reference, with its loop closed for DC only
proc copy {name {inp inp}} {
  return "x$name vdd 0 vdd_boost vss_boost ibias_$name en $inp fb_$name out_$name arnica_slew
iref_$name vdd ibias_$name 10u
rref_$name vdd ibias_$name 5meg
rclose_$name out_$name fb_$name 1g"
}

# a node driven by 1 V of AC through 1 F, so that it keeps its own operating point
proc drive {name node} {
  return "vdrive_$name drive_$name 0 dc 0 ac 1\ncdrive_$name drive_$name $node 1"
}

# The second stage and its compensation as elements, from two buffers at rest at mid-range
# with the loop closed for DC only. In the first, the gate is driven through 1 F and out is
# held: the current out of out is -gm2 plus the branch to the gate (Cc in series with Rz,
# beside the gate-to-out capacitance), and the gate takes that branch plus its own load.
# In the second, out is driven and the gate held, so out takes the branch plus its own load.
# In the third, the first stage's diode is driven, as its conductance and capacitance. In
# the fourth, fb is driven with the pair's common source and the diode held: what the fb
# device's drain then takes beyond its transconductance is its channel charge. In the
# fifth, the detector's fb-side diode is driven, which both comparators mirror.
proc measure_stage {} {
  set admittances {gate transfer out mirror feed detector}
  set reads {}
  set figures {}
  foreach admittance $admittances {
    foreach part {real imag} {
      append reads "let ${admittance}_$part = $part\($admittance\)\n"
    }
  }
  foreach frequency {1k 10meg 100meg 1g} {
    foreach admittance $admittances {
      foreach part {real imag} {
        append reads "meas ac ${admittance}_${part}_$frequency find ${admittance}_$part at=$frequency\n"
        lappend figures ${admittance}_${part}_$frequency
      }
    }
  }
  set values [simulate amplifier_stage "[circuit]
.include $::root/benches/buffer.inc
ven en 0 {vdd}
vin source 0 1.5
xdriven vdd 0 vdd_boost vss_boost ibias en inp fb out arnica_slew
rclose out fb 1g
chold fb 0 1
vsense out out_ground 0
cout_ground out_ground 0 1
[drive gate xdriven.xamplifier.gate]
[copy held]
chold_held fb_held 0 1
cgate_held xheld.xamplifier.gate 0 1
[drive out out_held]
[copy mirror]
chold_mirror fb_mirror 0 1
cgate_mirror xmirror.xamplifier.gate 0 1
[drive mirror xmirror.xamplifier.d1]
[copy feed]
cout_feed out_feed 0 1
ctail_feed xfeed.xamplifier.tail 0 1
vsense_feed xfeed.xamplifier.d1 d1_held 0
cd1_feed d1_held 0 1
[drive feed fb_feed]
[copy detector]
chold_detector fb_detector 0 1
[drive detector xdetector.xdetector.d8]
.control
echo init \$num_threads \$ngbehavior
save v(xdriven.xamplifier.gate) i(vdrive_gate) i(vsense) v(out_held) i(vdrive_out) v(xmirror.xamplifier.d1) i(vdrive_mirror) i(vsense_feed) v(fb_feed) i(vdrive_detector) v(xdetector.xdetector.d8)
ac dec 10 1k 1g
let gate = -i(vdrive_gate) / v(xdriven.xamplifier.gate)
let transfer = i(vsense) / v(xdriven.xamplifier.gate)
let out = -i(vdrive_out) / v(out_held)
let mirror = -i(vdrive_mirror) / v(xmirror.xamplifier.d1)
let feed = i(vsense_feed) / v(fb_feed)
let detector = -i(vdrive_detector) / v(xdetector.xdetector.d8)
$reads.endc
.end" $figures]
  return [stage_elements $values]
}

# The branch from the gate to out is jw Cgo + jw Cc / (1 + jw Rz Cc). Its resistance and Cc
# come from 10 MHz, where both matter, and Cgo from 1 GHz, where the branch is Rz alone;
# a few rounds settle the three. What is left at each node at 100 MHz is its own capacitance.
proc stage_elements {values} {
  set v $values
  set gm2 [expr {-[dict get $v transfer_real_1k]}]
  if {$gm2 <= 0} { error "the second stage has no transconductance at rest ($gm2 S)" }
  foreach frequency {10meg 100meg 1g} hertz {1e7 1e8 1e9} {
    set branch_real($frequency) [expr {[dict get $v transfer_real_$frequency] + $gm2}]
    set branch_imag($frequency) [expr {[dict get $v transfer_imag_$frequency]}]
    set omega($frequency) [expr {2 * acos(-1) * $hertz}]
  }
  set gate_out 0.0
  for {set round 0} {$round < 8} {incr round} {
    set real $branch_real(10meg)
    set imag [expr {$branch_imag(10meg) - $omega(10meg) * $gate_out}]
    set magnitude [expr {$real * $real + $imag * $imag}]
    set rz [expr {$real / $magnitude}]
    set cc [expr {1 / ($omega(10meg) * $imag / $magnitude)}]
    set product [expr {$omega(1g) * $rz * $cc}]
    set series_imag [expr {$omega(1g) * $cc / (1 + $product * $product)}]
    set gate_out [expr {max(0.0, ($branch_imag(1g) - $series_imag) / $omega(1g))}]
  }
  if {$rz <= 0 || $cc <= 0} { error "the branch from the gate to out is no series R and C (Rz $rz, Cc $cc)" }
  return [dict create gm2 $gm2 rz $rz cc $cc gate_out $gate_out \
    gate_capacitance [expr {([dict get $v gate_imag_100meg] - $branch_imag(100meg)) / $omega(100meg)}] \
    out_capacitance [expr {([dict get $v out_imag_100meg] - $branch_imag(100meg)) / $omega(100meg)}] \
    mirror_capacitance [expr {[dict get $v mirror_imag_10meg] / $omega(10meg)}] \
    mirror_conductance [dict get $v mirror_real_1k] \
    channel_feed [expr {[dict get $v feed_imag_10meg] / $omega(10meg)}] \
    detector_mirror_capacitance [expr {[dict get $v detector_imag_10meg] / $omega(10meg)}] \
    detector_mirror_conductance [dict get $v detector_real_1k] \
    gate_conductance [dict get $v gate_real_1k] \
    out_conductance [dict get $v out_real_1k]]
}

# The inputs' capacitances at 1 MHz, with the loop closed for DC only and out held: fb is
# driven and inp held, which gives what couples fb into inp, and inp is driven and fb
# held, which gives all that loads inp. The same deck runs on the model and the transistors.
proc measure_inputs {name circuit} {
  simulate $name "$circuit
vdd vdd 0 {vdd}
vboost vdd_boost 0 {vdd}
vboost_return vss_boost 0 0
ven en 0 {vdd}
[copy coupling]
vin inp 0 1.5
cout_coupling out_coupling 0 1
[drive coupling fb_coupling]
[copy loaded inp_loaded]
vin_loaded inp_level 0 1.5
rin_loaded inp_level inp_loaded 1g
cout_loaded out_loaded 0 1
cfb_loaded fb_loaded 0 1
[drive loaded inp_loaded]
.control
echo init \$num_threads \$ngbehavior
save i(vin) v(fb_coupling) i(vdrive_loaded) v(inp_loaded)
ac lin 1 1meg 1meg
let coupling_pf = imag(i(vin) / v(fb_coupling)) / (2 * pi * 1meg) * 1e12
let loaded_pf = imag(-i(vdrive_loaded) / v(inp_loaded)) / (2 * pi * 1meg) * 1e12
print coupling_pf loaded_pf
.endc
.end" {coupling_pf loaded_pf}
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
xboost boost_supply boost_return 0 pull_up_n pull_down out vdd vbn vbp boost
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

  # Each diode's gate voltage at the same two points, at mid-range. The boost current is
  # taken again from the mid-range fixture, since the loop above left the last one's.
  lappend saved v(vdd) v(xfixture_1p5.pull_up_n) v(xfixture_1p5.pull_down)
  append up_side "let up = -i(vsupply_1p5)
let up_gate = v(vdd) - v(xfixture_1p5.pull_up_n)
meas dc up_gate_first find up_gate when up=20u rise=1
meas dc up_gate_second find up_gate when up=60u rise=1
print up_gate_first up_gate_second
"
  append down_side "let down = i(vreturn_1p5)
let down_gate = v(xfixture_1p5.pull_down)
meas dc down_gate_first find down_gate when down=20u rise=1
meas dc down_gate_second find down_gate when down=60u rise=1
print down_gate_first down_gate_second
"
  lappend figures up_gate_first up_gate_second down_gate_first down_gate_second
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

# Each comparator's output node as a capacitance, with its diode conducting about 100 uA
# of boost and out held mid-range, so that the boost device's gate is in it as it turns on.
proc measure_comparator_nodes {} {
  simulate comparator_nodes "[circuit]
[fixture]
vlevel level 0 1.5
vup up_difference 0 0.1
vdown down_difference 0 -0.1
xup vdd en level up_difference up_supply up_return fixture
vup_supply up_supply 0 {vdd}
vup_return up_return 0 0
xdown vdd en level down_difference down_supply down_return fixture
vdown_supply down_supply 0 {vdd}
vdown_return down_return 0 0
[drive up xup.pull_up_n]
[drive down xdown.pull_down]
.control
echo init \$num_threads \$ngbehavior
save i(vdrive_up) v(xup.pull_up_n) i(vdrive_down) v(xdown.pull_down)
ac lin 1 10meg 10meg
let up_capacitance_pf = imag(-i(vdrive_up) / v(xup.pull_up_n)) / (2 * pi * 10meg) * 1e12
let down_capacitance_pf = imag(-i(vdrive_down) / v(xdown.pull_down)) / (2 * pi * 10meg) * 1e12
print up_capacitance_pf down_capacitance_pf
.endc
.end" {up_capacitance_pf down_capacitance_pf}
}

# Each clamp's current against its boost gate, from the boost cell and the bias alone with
# the gate held by a swept source and out held mid-range. With the gate at its rail the
# clamp conducts all its limiter lets through, which is the limit; the depths below the
# rail at which it passes a tenth and four tenths of that give its level and square law,
# the range in which it carries the comparator's excess at rest.
proc measure_clamps {} {
  set body "[circuit]
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 5meg
xbias vdd 0 ibias en vbp vbn en_n bias
xboost boost_supply 0 0 pull_up_n pull_down out vdd vbn vbp boost
vboost boost_supply 0 {vdd}
vout out 0 1.5
vup pull_up_n vdd 0
vdown pull_down 0 0
.control
echo init \$num_threads \$ngbehavior
save v(vdd) v(pull_up_n) v(pull_down) i(vup) i(vdown)
"
  foreach side {up down} sweep {{vup 0 -1.5 -2m} {vdown 0 1.5 2m}} {
    if {$side eq "up"} {
      set clamp "-i(vup)"
      set depth "v(vdd) - v(pull_up_n)"
    } else {
      set clamp "i(vdown)"
      set depth "v(pull_down)"
    }
    append body "dc $sweep
let clamp = $clamp
let depth = $depth
meas dc ${side}_limit find clamp at=0
let ${side}_low = ${side}_limit * 0.1
let ${side}_high = ${side}_limit * 0.4
meas dc ${side}_depth_low find depth when clamp=\$&${side}_low fall=1
meas dc ${side}_depth_high find depth when clamp=\$&${side}_high fall=1
print ${side}_limit ${side}_depth_low ${side}_depth_high
"
  }
  set values [simulate clamps "$body.endc\n.end" {up_limit up_depth_low up_depth_high down_limit down_depth_low down_depth_high}]
  set clamps [dict create]
  foreach side {up down} {
    set limit [dict get $values ${side}_limit]
    lassign [clamp_law $limit [dict get $values ${side}_depth_low] [dict get $values ${side}_depth_high]] level beta
    dict set clamps ${side}_clamp_level $level
    dict set clamps ${side}_clamp_beta $beta
    dict set clamps ${side}_clamp_limit $limit
  }
  return $clamps
}

# A clamp's level and square law from its limit and the depths at a tenth and four tenths
# of it. The clamp conducts more as its node comes towards the rail, so the law is a
# diode's in the negative depth, whose threshold is minus the level.
proc clamp_law {limit depth_low depth_high} {
  if {$limit <= 0} { error "the clamp conducts nothing at its rail ($limit A)" }
  lassign [diode_law [expr {0.1 * $limit}] [expr {-$depth_low}] [expr {0.4 * $limit}] [expr {-$depth_high}]] threshold beta
  return [list [expr {-$threshold}] $beta]
}

# A square-law diode through two points of its current and gate voltage, as threshold and beta
proc diode_law {current_first gate_first current_second gate_second} {
  set slope [expr {(sqrt($current_second) - sqrt($current_first)) / ($gate_second - $gate_first)}]
  if {$slope <= 0} { error "the diode's current does not grow with its gate voltage" }
  return [list [expr {$gate_first - sqrt($current_first) / $slope}] [expr {2 * $slope * $slope}]]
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
xboost_rest vdd 0 0 up_rest down_rest level vdd vbn_rest vbp_rest boost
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

# all supply current at rest, reference included, on the transistors or the model
proc measure_quiescent {{name quiescent} {circuit {}}} {
  if {$circuit eq ""} { set circuit [circuit] }
  simulate $name "$circuit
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
  set gbw [measure_gbw]
  set slew [measure_slew]
  set class_a [measure_class_a]
  set stage [measure_stage]
  set boost [measure_boost]
  set boost_full [measure_boost_full]
  set quiescent [measure_quiescent]
  set miller [expr {[dict get $stage cc] + [dict get $stage gate_out]}]

  set parameters [dict merge $stage [dict create \
    gbw [expr {[dict get $gbw gbw_mhz] * 1e6}] \
    slew_rate [expr {[dict get $slew slew_fall_v_us] * 1e6}] \
    gate_rest [dict get $slew gate_rest_v] \
    class_a [expr {[dict get $class_a class_a_ua] * 1e-6}] \
    quiescent [expr {[dict get $quiescent quiescent_ua] * 1e-6}]]]

  # The rise's drag is the well and the inp side's gate capacitance together, and the
  # share of the edge splits it between them.
  set drag [expr {$miller * ([dict get $slew slew_fall_v_us] / [dict get $slew slew_rise_v_us] - 1)}]
  set share [dict get $slew tail_jump]
  # A capacitance cannot be negative. The fit's small errors can make it so where Cc is not
  # the drawn one, and the model then refuses its card, so each is held at zero or above.
  set gate_source [expr {max(0.0, $share * $drag / (1 - $share))}]
  dict set parameters gate_source $gate_source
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

  # Each diode carries 1/K of its boost device's current at the same gate voltage.
  set ratio_down [dict get $parameters ratio_down]
  lassign [diode_law [expr {20e-6 / $ratio_up}] [dict get $boost up_gate_first] \
    [expr {60e-6 / $ratio_up}] [dict get $boost up_gate_second]] threshold beta
  dict set parameters up_threshold $threshold
  dict set parameters up_beta $beta
  lassign [diode_law [expr {20e-6 / $ratio_down}] [dict get $boost down_gate_first] \
    [expr {60e-6 / $ratio_down}] [dict get $boost down_gate_second]] threshold beta
  dict set parameters down_threshold $threshold
  dict set parameters down_beta $beta
  set parameters [dict merge $parameters [measure_clamps]]
  set nodes [measure_comparator_nodes]
  dict set parameters up_capacitance [expr {[dict get $nodes up_capacitance_pf] * 1e-12}]
  dict set parameters down_capacitance [expr {[dict get $nodes down_capacitance_pf] * 1e-12}]

  set well [expr {[dict get $boost_full well_drag_pf] * 1e-12 / $ratio_up}]
  dict set parameters detector_capacitance [expr {max(0.0, $well)}]
  dict set parameters detector_gate [expr {max(0.0, [dict get $boost_full gate_drag_pf] * 1e-12 / $ratio_up - $well)}]

  # The pair nodes give the model part of the inputs' capacitance; the inputs' own elements
  # take the rest, so that the model's tap is loaded as the transistors' is.
  dict set parameters input_coupling 0
  dict set parameters input_capacitance 0
  set transistors [measure_inputs amplifier_inputs [circuit]]
  set model [measure_inputs model_inputs [model_circuit $parameters]]
  set coupling [expr {max(0.0, ([dict get $transistors coupling_pf] - [dict get $model coupling_pf]) * 1e-12)}]
  set loaded [expr {([dict get $transistors loaded_pf] - [dict get $model loaded_pf]) * 1e-12}]
  dict set parameters input_coupling $coupling
  dict set parameters input_capacitance [expr {max(0.0, $loaded - $coupling)}]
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

proc settle_control {name} {
  global root
  return ".control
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
# The model stands in a subcircuit of the buffer's name and ports, so that a deck's body
# serves the transistors and the model alike.
proc model_circuit {parameters} {
  global osdi header
  set fh [open $header]
  set options [join [regexp -all -inline -line {^\.option.*$} [read $fh]] \n]
  close $fh
  return ".param vdd=$::env(SIGNOFF_VDD)
.temp $::env(SIGNOFF_TEMP)
$options
.subckt arnica_slew vdd vss vdd_boost vss_boost ibias en inp fb out
ndut vdd vss vdd_boost vss_boost ibias en inp fb out buffer
.ends
[card $parameters]
.control
pre_osdi $osdi
.endc"
}

proc settle {name circuit start final} {
  global root
  simulate $name "$circuit
.include $root/benches/buffer.inc
ven en 0 {vdd}
[step_source $start $final]
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
.include $root/benches/full_load.inc
[settle_control $name]" {rise_us fall_us}
}

proc settle_model {name parameters start final} {
  settle $name [model_circuit $parameters] $start $final
}

proc settle_transistors {name start final} {
  settle $name [circuit] $start $final
}

# the loop bench's own body, broken at fb with the full load and with 10 pF alone
proc loop {name circuit} {
  global root
  simulate $name "$circuit
.control
echo init \$num_threads \$ngbehavior
.endc
.param vin=2.5
xfull vdd 0 vdd_boost vss_boost ibias en inp fb_full out_full arnica_slew
xpin vdd 0 vdd_boost vss_boost ibias_pin en inp fb_pin out_pin arnica_slew
.include $root/benches/body/loop.inc
.control
let full_db = db(-v(out_full) / v(fb_full))
let full_deg = cph(-v(out_full) / v(fb_full)) * 180 / pi
let pin_db = db(-v(out_pin) / v(fb_pin))
let pin_deg = cph(-v(out_pin) / v(fb_pin)) * 180 / pi
wrdata $name.data full_db full_deg pin_db pin_deg
.endc
.end" {pm_full_deg pm_pin_deg ugf_full_mhz ugf_pin_mhz}
}

# Each load's unity-gain frequency as a relative error and its margin as a difference in
# degrees, model against transistors, and the worst of each.
proc loop_error {model transistors} {
  set errors [dict create frequency_pct 0 margin_deg 0]
  foreach load {full pin} {
    set measured [dict get $transistors ugf_${load}_mhz]
    set frequency [expr {abs([dict get $model ugf_${load}_mhz] - $measured) / $measured * 100}]
    set margin [expr {abs([dict get $model pm_${load}_deg] - [dict get $transistors pm_${load}_deg])}]
    dict set errors ${load}_frequency_pct $frequency
    dict set errors ${load}_margin_deg $margin
    if {$frequency > [dict get $errors frequency_pct]} { dict set errors frequency_pct $frequency }
    if {$margin > [dict get $errors margin_deg]} { dict set errors margin_deg $margin }
  }
  return $errors
}

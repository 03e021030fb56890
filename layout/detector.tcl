# detector: skewed PMOS row, input pair, NMOS mirrors and the output diodes
source [file join [file dirname [info script]] draw.tcl]

load detector
snap internal

# unit counts of the skewed row (2/8 units)
set units {M4 44 M10 27 M12 17}
set row_drain {M4 tail M10 pull_up_n M12 pull_down}

# The row is mirror-symmetric about its centre. Each half spreads its units evenly,
# and the odd unit of each device sits at the centre.
proc row_order {units} {
  set half {}
  set odd {}
  dict for {name count} $units {
    dict set half $name [expr {$count / 2}]
    if {$count % 2} {lappend odd $name}
  }
  set slots [tcl::mathop::+ {*}[dict values $half]]
  set placed [dict map {name count} $half {expr 0}]
  set left {}
  for {set i 1} {$i <= $slots} {incr i} {
    set best ""
    dict for {name count} $half {
      set lag [expr {double($i) * $count / $slots - [dict get $placed $name]}]
      if {$best eq "" || $lag > $best_lag + 1e-9} {set best $name; set best_lag $lag}
    }
    dict incr placed $best
    lappend left $best
  }
  concat $left $odd [lreverse $left]
}

# A stack of m units along y, as the generator draws it with m > 1 (measured):
# pitch w + 1.18 (pfet) or w + 1.09 (nfet), strips at l/2 + 0.145 either side,
# gate pads at w/2 + 0.205..0.435 (pfet) or 0.16..0.39 (nfet) above and below
# each unit, ring metal1 at l/2 + 0.70..0.93.
proc pitch {type w} {
  expr {$w + ($type eq "pfet" ? 1.18 : 1.09)}
}

proc stack_height {type w m} {
  expr {$m * [pitch $type $w] + 0.84}
}

# a stack centred on x, its ring's bottom side at y
proc stack {array type name x y w l m} {
  upvar $array a
  set guard {guard 1 viagb 0 viagt 0 viagl 100 viagr 100}
  set left [expr {$x - $l / 2.0 - 0.815}]
  lassign [device ${type}_g5v0d10v5 $name $left $y w $w l $l nf 1 m $m {*}$guard] a(cx) a(cy)
  array set a [list w [expr {double($w)}] l [expr {double($l)}] m $m pitch [pitch $type $w]]
  if {$type eq "pfet"} {
    array set a {pad0 0.205 pad1 0.435}
  } else {
    array set a {pad0 0.16 pad1 0.39}
  }
  set a(top) [expr {$a(cy) + [stack_height $type $w $m] / 2}]
  set a(bottom) [expr {$a(cy) - [stack_height $type $w $m] / 2}]
}

proc unit_y {array k} {
  upvar $array a
  expr {$a(cy) + ($k - ($a(m) - 1) / 2.0) * $a(pitch)}
}

# side -1 is left, +1 right
proc strip_x {array side} {
  upvar $array a
  expr {$a(cx) + $side * ($a(l) / 2 + 0.145)}
}

proc ring_x {array side} {
  upvar $array a
  expr {$a(cx) + $side * ($a(l) / 2 + 0.815)}
}

# end -1 is the pad below the unit, +1 the one above
proc pad_y {array k end} {
  upvar $array a
  set y [unit_y a $k]
  set near [expr {$y + $end * ($a(w) / 2 + $a(pad0))}]
  set far [expr {$y + $end * ($a(w) / 2 + $a(pad1))}]
  list [expr {min($near, $far)}] [expr {max($near, $far)}]
}

# source strip to the ring beside it, with a via1 for a strap above
proc source_tie {array k side {via 1}} {
  upvar $array a
  set y [unit_y a $k]
  set h [expr {$a(w) / 2 - 0.1}]
  set s [strip_x a $side]
  set r [ring_x a $side]
  rect metal1 [expr {min($s, $r) - 0.115}] [expr {$y - $h}] [expr {max($s, $r) + 0.115}] [expr {$y + $h}]
  if {$via} {
    set mid [expr {($s + $r) / 2}]
    rect via1 [expr {$mid - 0.3}] [expr {$y - $h + 0.1}] [expr {$mid + 0.3}] [expr {$y + $h - 0.1}]
  }
}

# source strip to a strap above it, apart from the ring
proc source_via {array k side} {
  upvar $array a
  set y [unit_y a $k]
  set h [expr {$a(w) / 2 - 0.1}]
  set s [strip_x a $side]
  rect metal1 [expr {$s - 0.13}] [expr {$y - $h}] [expr {$s + 0.13}] [expr {$y + $h}]
  rect via1 [expr {$s - 0.13}] [expr {$y - $h + 0.06}] [expr {$s + 0.13}] [expr {$y + $h - 0.06}]
}

# metal2 strap over the ring side and source strips, from y0 to y1
proc strap {array side y0 y1} {
  upvar $array a
  set s [strip_x a $side]
  set r [ring_x a $side]
  rect metal2 [expr {min($s, $r) - 0.5}] $y0 [expr {max($s, $r) + 0.5}] $y1
}

# via1 on a source-drain strip at height y; the strip is narrower than the via
proc strip_via {array side y} {
  upvar $array a
  set s [strip_x a $side]
  rect metal1 [expr {$s - 0.13}] [expr {$y - 0.36}] [expr {$s + 0.13}] [expr {$y + 0.36}]
  rect via1 [expr {$s - 0.13}] [expr {$y - 0.3}] [expr {$s + 0.13}] [expr {$y + 0.3}]
}

# via2 from a metal2 run onto a metal3 wire at x
proc bus_via {x y} {
  rect via2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
}

# drain strip to a metal3 bus at x, through a metal2 stub at height y
proc drain_stub {array k side bus y} {
  upvar $array a
  set s [strip_x a $side]
  strip_via a $side $y
  rect metal2 [expr {min($s, $bus) - 0.45}] [expr {$y - 0.3}] [expr {max($s, $bus) + 0.45}] [expr {$y + 0.3}]
  bus_via $bus $y
}

# gate pad to the strip on one side, at the pad's own end
proc pad_to_strip {array k end side} {
  upvar $array a
  lassign [pad_y a $k $end] p0 p1
  set y [unit_y a $k]
  set edge [expr {$y + $end * ($a(w) / 2 - 0.1)}]
  set s [strip_x a $side]
  rect metal1 [expr {min($s - 0.115, $a(cx) + $side * ($a(l) / 2 - 0.1))}] [expr {min($p0, $edge)}] \
    [expr {max($s + 0.115, $a(cx) + $side * ($a(l) / 2 - 0.1))}] [expr {max($p1, $edge)}]
}

# a dummy at either end: gate and both strips on the ring's net, through its outer pad
proc tie_dummy {array k} {
  upvar $array a
  set end [expr {$k == 0 ? -1 : 1}]
  pad_to_strip a $k $end -1
  pad_to_strip a $k $end 1
}

# metal1 spine over the gate pads of units k0..k1
proc spine {array k0 k1 x0 x1} {
  upvar $array a
  rect metal1 $x0 [lindex [pad_y a $k0 -1] 0] $x1 [lindex [pad_y a $k1 1] 1]
}

proc bus {x y0 y1} {
  rect metal3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1
}

# Heights: the pair sits above the mirrors, and the skewed row stands beside both.
# The top edge stays where the top level's wires reach vbp, inp and fb.
set order [row_order $units]
set row_m [expr {[llength $order] + 2}]
set pair_y [expr {[stack_height nfet 7.5 10] + 5.0}]
set top 304.38

# skewed row: M4, M10 and M12 units between two dummies, sources on the left
stack row pfet xrow 4.815 [expr {$top - [stack_height pfet 2 $row_m]}] 2 8 $row_m
set buses {}
set x [expr {$row(cx) + 6.5}]
foreach net {pull_up_n pull_down tail d7 d8} {
  dict set buses $net $x
  set x [expr {$x + 2.0}]
}

for {set k 1} {$k <= [llength $order]} {incr k} {
  set device [lindex $order [expr {$k - 1}]]
  source_tie row $k -1
  drain_stub row $k 1 [dict get $buses [dict get $row_drain $device]] [unit_y row $k]
}
tie_dummy row 0
tie_dummy row [expr {$row_m - 1}]
source_tie row 0 -1
source_tie row [expr {$row_m - 1}] -1
spine row 1 [expr {$row_m - 2}] [expr {$row(cx) - 0.5}] [expr {$row(cx) + 0.5}]

# centroid of each device from the row's centre, in unit pitches
set centre [expr {([llength $order] - 1) / 2.0}]
dict for {name count} $units {
  set sum 0.0
  foreach i [lsearch -all $order $name] {set sum [expr {$sum + $i - $centre}]}
  puts [format "centroid %s %+.4f pitch" $name [expr {$sum / $count}]]
}
puts "row order: $order"

# input pair: ABBAABBA units of 5/2 between two dummies, drains on the left.
# Its well and ring are on vdd, so the tail does not charge the well as it follows fb
# up a rising step; the sources reach the tail strap through vias of their own.
set pair_order {M5 M6 M6 M5 M5 M6 M6 M5}
stack pair pfet xpair [expr {$row(cx) + 21.0}] $pair_y 5 2 10
foreach device $pair_order k {1 2 3 4 5 6 7 8} {
  source_via pair $k 1
  drain_stub pair $k -1 [dict get $buses [expr {$device eq "M5" ? "d7" : "d8"}]] [unit_y pair $k]
}
foreach k {0 9} {
  tie_dummy pair $k
  source_tie pair $k 1 0
}

# pair's ring to the row's ring, in metal1 over the top of the pair
set bar_y [expr {$pair(top) + 0.3}]
set x [ring_x pair -1]
rect metal1 [expr {$x - 0.115}] [expr {$pair(top) - 1.0}] [expr {$x + 0.115}] [expr {$bar_y + 0.5}]
rect metal1 [expr {[ring_x row 1] - 0.115}] $bar_y [expr {$x + 0.115}] [expr {$bar_y + 0.5}]

# NMOS mirrors: M7 to M11 in units of 3.75/6, common centroid, drains on the left
set mirror_order {M7 M8 M9 M11 M11 M9 M8 M7}
set mirror_drain {M7 d7 M8 d8 M9 pull_up_n M11 pull_down}
# raised 0.6 so that each drain stub's via, halfway between two of the row's stubs, lands within its unit's strip
stack mirror nfet xmirror [expr {$row(cx) + 23.0}] 0.6 3.75 6 10

# The mirror's stubs cross the channel where the row's stubs reach too, so each
# one runs halfway between two of the row's stubs.
proc between_row_stubs {y {rounding round}} {
  global row
  set k [expr "${rounding}(($y - [unit_y row 0]) / $row(pitch) - 0.5)"]
  expr {[unit_y row 0] + ($k + 0.5) * $row(pitch)}
}
foreach device $mirror_order k {1 2 3 4 5 6 7 8} {
  source_tie mirror $k 1
  drain_stub mirror $k -1 [dict get $buses [dict get $mirror_drain $device]] [between_row_stubs [unit_y mirror $k]]
}
foreach k {0 9} {
  tie_dummy mirror $k
  source_tie mirror $k 1
}

# M8 to M11 gates on one spine, M8 diode-connected; M7 diode-connected at its outer pad
spine mirror 2 7 [expr {$mirror(cx) - 0.5}] [expr {$mirror(cx) + 0.5}]
pad_to_strip mirror 2 -1 -1
pad_to_strip mirror 7 1 -1
pad_to_strip mirror 1 -1 -1
pad_to_strip mirror 8 1 -1

# supply and tail straps; the rails, the output jogs and the diode row hang below
# whichever of the row and the mirrors reaches lower
set floor [expr {min($row(bottom), $mirror(bottom))}]
set rail_top [expr {$floor - 0.9}]
set rail_bottom [expr {$floor - 1.6}]
set output_jog [expr {$floor - 2.7}]
set small_y [expr {$floor - 8.5}]
strap row -1 $rail_bottom $row(top)
strap mirror 1 $mirror(bottom) $mirror(top)

# pair's tail back to the channel under the pair, between two of the row's stubs
set jog [between_row_stubs [expr {$mirror(top) + 0.6}] ceil]
strap pair 1 [expr {$jog - 0.4}] $pair(top)
set tail_bus [dict get $buses tail]
rect metal2 [expr {$tail_bus - 0.45}] [expr {$jog - 0.4}] [ring_x pair 1] [expr {$jog + 0.4}]
bus_via $tail_bus $jog

# channel buses; the output buses run on down to the diodes below
bus $tail_bus $row(bottom) $row(top)
bus [dict get $buses d7] $mirror(bottom) $pair(top)
bus [dict get $buses d8] $mirror(bottom) $pair(top)
bus [dict get $buses pull_up_n] [expr {$output_jog - 0.5}] $row(top)
bus [dict get $buses pull_down] [expr {$output_jog - 0.5}] $row(top)

# Pair gates. The 2 um pads leave no room for metal2 between the drain stubs and the
# tail strap, so inp and fb rise over the pair in metal3, each pad on stacked vias,
# and step out to their ports above it.
set inp_x [expr {$pair(cx) - 2.0}]
set fb_x [expr {$pair(cx) + 2.0}]
set pin_top [expr {$top + 1.5}]
set riser [dict create M5 [expr {$pair(cx) - 0.55}] M6 [expr {$pair(cx) + 0.25}]]
foreach device $pair_order k {1 2 3 4 5 6 7 8} {
  set x [dict get $riser $device]
  foreach end {-1 1} {
    lassign [pad_y pair $k $end] p0 p1
    via1 $x [expr {($p0 + $p1) / 2}]
    via2 $x [expr {($p0 + $p1) / 2}]
  }
}
set gate_bottom [expr {[lindex [pad_y pair 1 -1] 0] - 0.1}]
set step_y [expr {$pair(top) + 2.0}]
foreach {device x} [list M5 $inp_x M6 $fb_x] {
  set r [dict get $riser $device]
  rect metal3 [expr {$r - 0.2}] $gate_bottom [expr {$r + 0.2}] [expr {$step_y + 0.2}]
  rect metal3 [expr {min($r, $x) - 0.2}] [expr {$step_y - 0.2}] [expr {max($r, $x) + 0.2}] [expr {$step_y + 0.2}]
  rect metal3 [expr {$x - 0.3}] [expr {$step_y - 0.2}] [expr {$x + 0.3}] [expr {$pin_top - 1.7}]
  via2 $x [expr {$pin_top - 2.0}]
  rect metal2 [expr {$x - 0.3}] [expr {$pin_top - 2.4}] [expr {$x + 0.3}] $pin_top
}

# vbp leaves the row's spine in metal2 over the top dummy
set y [unit_y row [expr {$row_m - 2}]]
rect via1 [expr {$row(cx) - 0.13}] [expr {$y - 0.13}] [expr {$row(cx) + 0.13}] [expr {$y + 0.13}]
rect metal2 [expr {$row(cx) - 0.3}] [expr {$y - 0.3}] [expr {$row(cx) + 0.3}] $pin_top

# supply rails above the diodes and switches: vdd from the row's strap, vss from the mirror's ring
set vdd_end 13.2
set vss_start 15.0
rect metal1 [expr {[ring_x row -1] - 0.5}] $rail_bottom $vdd_end $rail_top
rect via1 [expr {[ring_x row -1] - 0.4}] [expr {$rail_bottom + 0.1}] [expr {[strip_x row -1] + 0.4}] [expr {$rail_top - 0.1}]
rect metal1 $vss_start $rail_bottom [expr {[ring_x mirror 1] + 0.5}] $rail_top
foreach side {-1 1} {
  set x [ring_x mirror $side]
  rect metal1 [expr {$x - 0.115}] $rail_bottom [expr {$x + 0.115}] [expr {$mirror(bottom) + 0.5}]
}

# output diodes, disable switches and the enable inverter, in a row below:
# sources on the left, tied to the ring, whose left side rises to the rail
foreach {name type x w l} {
  mdp pfet 2.0 5 1
  moffp pfet 7.5 2 0.5
  minvp pfet 12.8 4 0.5
  minvn nfet 17.0 2 0.5
  moffn nfet 21.5 2 0.5
  mdn nfet 26.0 3 1
} {
  stack $name $type x$name $x [expr {$small_y - [stack_height $type $w 1] / 2}] $w $l 1
  source_tie $name 0 -1 0
  set ring [ring_x $name -1]
  rect metal1 [expr {$ring - 0.115}] [expr {[set ${name}(top)] - 0.3}] [expr {$ring + 0.115}] $rail_top
}

# diodes
pad_to_strip mdp 0 -1 1
pad_to_strip mdn 0 -1 1

# pull_up_n and pull_down: drains joined in metal2, up to a metal3 jog from the bus
proc output_comb {net left right} {
  global buses output_jog $left $right
  set y [unit_y $left 0]
  strip_via $left 1 $y
  strip_via $right 1 $y
  set x0 [strip_x $left 1]
  set x1 [strip_x $right 1]
  rect metal2 [expr {$x0 - 0.2}] [expr {$y - 0.3}] [expr {$x1 + 0.2}] [expr {$y + 0.3}]
  set mid [expr {([ring_x $left 1] + [ring_x $right -1]) / 2}]
  rect metal2 [expr {$mid - 0.3}] $y [expr {$mid + 0.3}] [expr {$output_jog + 0.3}]
  set bus [dict get $buses $net]
  rect metal3 [expr {min($mid, $bus) - 0.5}] [expr {$output_jog - 0.5}] [expr {max($mid, $bus) + 0.5}] [expr {$output_jog + 0.5}]
  bus_via $mid $output_jog
}
output_comb pull_up_n mdp moffp
output_comb pull_down moffn mdn

# en: inverter drains to the gate of MOFFP, in metal2 below the row
set en_y [expr {$small_y - 5.0}]
foreach name {minvp minvn} {
  set x [strip_x $name 1]
  strip_via $name 1 [unit_y $name 0]
  rect metal2 [expr {$x - 0.2}] [expr {$en_y - 0.3}] [expr {$x + 0.2}] [expr {[unit_y $name 0] + 0.4}]
}
rect metal2 [expr {$moffp(cx) - 0.2}] [expr {$en_y - 0.3}] [expr {[strip_x minvn 1] + 0.2}] [expr {$en_y + 0.3}]
lassign [pad_y moffp 0 -1] p0 p1
rect metal1 [expr {$moffp(cx) - 0.2}] [expr {$en_y - 0.3}] [expr {$moffp(cx) + 0.2}] $p1
rect via1 [expr {$moffp(cx) - 0.13}] [expr {$en_y - 0.13}] [expr {$moffp(cx) + 0.13}] [expr {$en_y + 0.13}]

# en_n: gates of the inverter and of MOFFN, in metal1 below
set en_n_y [expr {$en_y - 1.5}]
foreach name {minvp minvn moffn} {
  lassign [pad_y $name 0 -1] p0 p1
  rect metal1 [expr {[set ${name}(cx)] - 0.2}] [expr {$en_n_y - 0.3}] [expr {[set ${name}(cx)] + 0.2}] $p1
}
rect metal1 [expr {$minvp(cx) - 2.0}] [expr {$en_n_y - 0.3}] [expr {$moffn(cx) + 0.2}] [expr {$en_n_y + 0.3}]

# ports
pin vbp metal2 [expr {$row(cx) - 0.3}] [expr {$pin_top - 1.0}] [expr {$row(cx) + 0.3}] $pin_top
pin inp metal2 [expr {$inp_x - 0.3}] [expr {$pin_top - 1.0}] [expr {$inp_x + 0.3}] $pin_top
pin fb metal2 [expr {$fb_x - 0.3}] [expr {$pin_top - 1.0}] [expr {$fb_x + 0.3}] $pin_top
set x [ring_x row -1]
pin vdd metal1 [expr {$x - 0.5}] $rail_bottom [expr {$x + 0.5}] $rail_top
pin vss metal1 [expr {[ring_x mirror 1] - 0.5}] $rail_bottom [expr {[ring_x mirror 1] + 0.5}] $rail_top
pin en_n metal1 [expr {$minvp(cx) - 2.0}] [expr {$en_n_y - 0.3}] [expr {$minvp(cx) - 1.0}] [expr {$en_n_y + 0.3}]
foreach net {pull_up_n pull_down} {
  set x [dict get $buses $net]
  pin $net metal3 [expr {$x - 0.5}] [expr {$output_jog - 0.5}] [expr {$x + 0.5}] [expr {$output_jog + 0.5}]
}

select top cell
drc check
drc catchup
foreach {why boxes} [drc listall why] {
  foreach b $boxes {puts "DRC $why: [lmap v $b {expr {$v * 0.005}}]"}
}
gds write detector.gds
quit -noprompt

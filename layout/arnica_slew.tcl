# arnica_slew: the four leaves placed and wired, every port labelled on metal
source [file join [file dirname [info script]] draw.tcl]

foreach cell {bias amplifier detector boost} {
  gds read $cell.gds
}
load arnica_slew
snap internal

proc place {cell x y} {
  box ${x}um ${y}um ${x}um ${y}um
  getcell $cell
  identify x$cell
}

# centre of a leaf's port label
proc at {cell port} {
  findlabel x$cell/$port
  lassign [box values] x0 y0 x1 y1
  list [expr {($x0 + $x1) * 0.0025}] [expr {($y0 + $y1) * 0.0025}]
}

# contacts from metal `from` up to metal `to`, on square pads of side a
proc stack {x y from to {a 0.9}} {
  set h [expr {$a / 2.0}]
  for {set m $from} {$m <= $to} {incr m} {
    rect metal$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
  }
  for {set m $from} {$m < $to} {incr m} {
    rect via$m [expr {$x - $h + 0.2}] [expr {$y - $h + 0.2}] [expr {$x + $h - 0.2}] [expr {$y + $h - 0.2}]
  }
}

# A wire of width w through the given points: legs across on metal3, legs along on metal4,
# and via3 at every turn.
proc path {w args} {
  set h [expr {$w / 2.0}]
  set points [llength $args]
  for {set i 0} {$i + 3 < $points} {incr i 2} {
    lassign [lrange $args $i [expr {$i + 3}]] x0 y0 x1 y1
    set layer [expr {$y0 == $y1 ? "metal3" : "metal4"}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    if {$i > 0} {
      stack $x0 $y0 3 4 [expr {max($w, 0.9)}]
    }
  }
}

# floorplan: amplifier, bias and boost in a column beside the detector's, the boost at the
# foot of both
place bias 0 100
place amplifier 0 170
place detector 160 0
place boost 80 10
set west -45.0
set south -15.0

foreach {cell ports} {
  bias {vdd vss ibias en vbp vbn en_n}
  amplifier {vdd vss inp fb out vbp en_n}
  detector {vdd vss inp fb vbp en_n pull_up_n pull_down}
  boost {vdd_boost vss_boost vss pull_up_n pull_down out vdd vbp vbn}
} {
  foreach port $ports {
    lassign [at $cell $port] x($cell.$port) y($cell.$port)
  }
}

# The bias tracks run the cell's whole width, so vbp and en_n are also taken from their east ends.
select cell xbias
set bias_east [expr {[lindex [box values] 2] * 0.005 - 0.5}]

# vdd trunk west of the leaves
set trunk -22.0
set low 0.0
path 4 $trunk $low $trunk $y(amplifier.vdd)
path 2 $trunk $y(amplifier.vdd) $x(amplifier.vdd) $y(amplifier.vdd)
stack $x(amplifier.vdd) $y(amplifier.vdd) 2 3 2.0
path 2 $trunk $y(bias.vdd) 1.5 $y(bias.vdd)
stack 1.5 $y(bias.vdd) 2 3 1.8
# Under the boost to the detector, whose vdd rail is a narrow metal1 strip, so the contacts
# stand off its end.
set landing [expr {$x(detector.vdd) - 1.5}]
path 1 $trunk $low $landing $low $landing $y(detector.vdd)
stack $landing $y(detector.vdd) 1 4
rect metal1 $landing [expr {$y(detector.vdd) - 0.3}] $x(detector.vdd) [expr {$y(detector.vdd) + 0.3}]
stack $trunk $low 3 4 4.0
foreach level [list $y(amplifier.vdd) $y(bias.vdd)] {
  stack $trunk $level 3 4 4.0
}
path 4 $trunk 160.0 $west 160.0
stack $trunk 160.0 3 4 4.0
pin vdd metal3 $west 158.0 [expr {$west + 2.0}] 162.0

# vss trunk west of the leaves and along the floor
set trunk -30.0
set floor -10.0
path 4 $trunk $y(amplifier.vss) $trunk $floor 200.0 $floor
path 2 $trunk $y(amplifier.vss) $x(amplifier.vss) $y(amplifier.vss)
stack $x(amplifier.vss) $y(amplifier.vss) 2 3 1.8
path 2 $trunk $y(bias.vss) 1.5 $y(bias.vss)
stack 1.5 $y(bias.vss) 2 3 1.8
foreach level [list $y(amplifier.vss) $y(bias.vss) 60.0] {
  stack $trunk $level 3 4 4.0
}
stack $x(detector.vss) $y(detector.vss) 1 3
path 1 $x(detector.vss) $y(detector.vss) 200.0 $y(detector.vss) 200.0 $floor
stack 200.0 $floor 3 4 4.0
stack $x(boost.vss) $y(boost.vss) 1 4
path 1 $x(boost.vss) $y(boost.vss) $x(boost.vss) $floor
stack $x(boost.vss) $floor 3 4 4.0
path 4 $trunk 60.0 $west 60.0
pin vss metal3 $west 58.0 [expr {$west + 2.0}] 62.0

# boost supplies straight down to their own ports
stack $x(boost.vdd_boost) $y(boost.vdd_boost) 2 3 2.0
path 3 $x(boost.vdd_boost) $y(boost.vdd_boost) 70.0 $y(boost.vdd_boost) 70.0 $south
pin vdd_boost metal4 68.5 $south 71.5 [expr {$south + 2.0}]
stack $x(boost.vss_boost) $y(boost.vss_boost) 2 3 1.2
path 3 $x(boost.vss_boost) $y(boost.vss_boost) 64.0 $y(boost.vss_boost) 64.0 $south
pin vss_boost metal4 62.5 $south 65.5 [expr {$south + 2.0}]

# The boost's clamps take vdd down the cell's west edge to the trunk's branch under it.
stack $x(boost.vdd) $y(boost.vdd) 2 4
path 1 $x(boost.vdd) $y(boost.vdd) $x(boost.vdd) $low
stack $x(boost.vdd) $low 3 4

# reference and enable in from the west
foreach port {ibias en} {
  path 0.6 $x(bias.$port) $y(bias.$port) $west $y(bias.$port)
  pin $port metal3 $west [expr {$y(bias.$port) - 0.3}] [expr {$west + 1.0}] [expr {$y(bias.$port) + 0.3}]
}

# vbp: west end to the amplifier, east end over the top to the detector
path 0.6 $x(bias.vbp) $y(bias.vbp) -12.0 $y(bias.vbp) -12.0 $y(amplifier.vbp) $x(amplifier.vbp) $y(amplifier.vbp)
stack $x(amplifier.vbp) $y(amplifier.vbp) 1 3
path 0.6 $bias_east $y(bias.vbp) 158.0 $y(bias.vbp) 158.0 336.0 $x(detector.vbp) 336.0 $x(detector.vbp) $y(detector.vbp)
stack $x(detector.vbp) $y(detector.vbp) 2 4

# vbn and vbp for the boost's clamps: from the bias's east end down to their tracks' east ends
path 0.6 $bias_east $y(bias.vbn) 134.0 $y(bias.vbn) 134.0 $y(boost.vbn) $x(boost.vbn) $y(boost.vbn)
stack 140.0 $y(bias.vbp) 3 4
path 0.6 140.0 $y(bias.vbp) 140.0 $y(boost.vbp) $x(boost.vbp) $y(boost.vbp)

# en_n: east end of the bias up to the amplifier and down under the detector
path 0.6 $bias_east $y(bias.en_n) 146.0 $y(bias.en_n) 146.0 $y(amplifier.en_n) $x(amplifier.en_n) $y(amplifier.en_n)
stack $x(amplifier.en_n) $y(amplifier.en_n) 1 3
# The detector's en_n label shares its column with pull_up_n, so the wire lands further along its metal1.
set en_n_x [expr {$x(detector.en_n) + 4.2}]
path 0.6 146.0 $y(bias.en_n) 146.0 -3.0 $en_n_x -3.0 $en_n_x $y(detector.en_n)
stack $en_n_x $y(detector.en_n) 1 4

# inp from the west: the amplifier in line, the detector over the top
path 0.6 $west $y(amplifier.inp) $x(amplifier.inp) $y(amplifier.inp)
pin inp metal3 $west [expr {$y(amplifier.inp) - 0.3}] [expr {$west + 1.0}] [expr {$y(amplifier.inp) + 0.3}]
path 0.6 -35.0 $y(amplifier.inp) -35.0 330.0 $x(detector.inp) 330.0 $x(detector.inp) $y(detector.inp)
stack -35.0 $y(amplifier.inp) 3 4
stack $x(detector.inp) $y(detector.inp) 2 4

# fb runs in metal2 under inp's metal3 to the amplifier's pin, and leaves for the detector clear of it
rect metal2 $west [expr {$y(amplifier.fb) - 0.3}] $x(amplifier.fb) [expr {$y(amplifier.fb) + 0.3}]
pin fb metal2 $west [expr {$y(amplifier.fb) - 0.3}] [expr {$west + 1.0}] [expr {$y(amplifier.fb) + 0.3}]
set leave [expr {$y(amplifier.fb) + 3.0}]
rect metal2 -40.3 $y(amplifier.fb) -39.7 $leave
stack -40.0 $leave 2 4
path 0.6 -40.0 $leave -40.0 333.0 $x(detector.fb) 333.0 $x(detector.fb) $y(detector.fb)
stack $x(detector.fb) $y(detector.fb) 2 4

# out: down the channel from the amplifier past the boost's strap to its port
set out_x 155.0
stack $x(amplifier.out) $y(amplifier.out) 2 3 2.0
path 2 $x(amplifier.out) $y(amplifier.out) $out_x $y(amplifier.out) $out_x $south
stack $out_x $y(boost.out) 3 4 2.0
path 2 $out_x $y(boost.out) $x(boost.out) $y(boost.out)
stack $x(boost.out) $y(boost.out) 2 3 2.0
pin out metal4 [expr {$out_x - 1.0}] $south [expr {$out_x + 1.0}] [expr {$south + 2.0}]

# Boost gates. The detector's metal3 buses rise beside its outputs, so pull_up_n crosses
# the column on metal4 above the boost's clamps before it turns down onto the boost, and
# pull_down runs under its foot.
set over [expr {$y(boost.vdd) + 3.0}]
stack $x(detector.pull_up_n) $y(detector.pull_up_n) 3 4
rect metal4 [expr {$x(detector.pull_up_n) - 0.3}] $y(detector.pull_up_n) [expr {$x(detector.pull_up_n) + 0.3}] [expr {$over + 0.3}]
rect metal4 157.0 [expr {$over - 0.3}] [expr {$x(detector.pull_up_n) + 0.3}] [expr {$over + 0.3}]
stack 157.0 $over 3 4
path 0.6 157.0 $over $x(boost.pull_up_n) $over $x(boost.pull_up_n) $y(boost.pull_up_n)
stack $x(boost.pull_up_n) $y(boost.pull_up_n) 1 4
stack $x(detector.pull_down) $y(detector.pull_down) 3 4
path 0.6 $x(detector.pull_down) $y(detector.pull_down) $x(detector.pull_down) 5.0 $x(boost.pull_down) 5.0 $x(boost.pull_down) $y(boost.pull_down)
stack $x(boost.pull_down) $y(boost.pull_down) 1 4

select top cell
drc check
drc catchup
puts "drc: [drc listall why]"
gds write arnica_slew.gds
quit -noprompt

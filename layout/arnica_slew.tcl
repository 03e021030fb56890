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

# contacts from metal `from` up to metal `to` at x, y, on 0.9 um pads
proc stack {x y from to} {
  for {set m $from} {$m <= $to} {incr m} {
    rect metal$m [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
  }
  for {set m $from} {$m < $to} {incr m} {
    rect via$m [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  }
}

# Wires: horizontal on metal3 and vertical on metal4, width w, with via3 at each corner.
proc across {y x0 x1 {w 0.6}} {
  rect metal3 [expr {min($x0, $x1) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x0, $x1) + $w / 2}] [expr {$y + $w / 2}]
}
proc along {x y0 y1 {w 0.6}} {
  rect metal4 [expr {$x - $w / 2}] [expr {min($y0, $y1) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y0, $y1) + $w / 2}]
}
proc corner {x y {w 0.6}} {
  set h [expr {max($w / 2, 0.45)}]
  rect metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
  rect metal4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
  rect via3 [expr {$x - $h + 0.2}] [expr {$y - $h + 0.2}] [expr {$x + $h - 0.2}] [expr {$y + $h - 0.2}]
}

# floorplan: amplifier over the bias, the detector's column to their right, the boost below it
place bias 0 100
place amplifier 0 170
place detector 160 0
place boost 205 -40
set west -45.0
set east 290.0
set south -60.0

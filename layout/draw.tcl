# Drawing steps shared by the cell scripts. Coordinates are in um.

proc rect {layer x0 y0 x1 y1} {
  box ${x0}um ${y0}um ${x1}um ${y1}um
  paint $layer
}

# a port: metal, its label and its port mark
proc pin {name layer x0 y0 x1 y1} {
  rect $layer $x0 $y0 $x1 $y1
  label $name c $layer
  port make
}

# Vias with their metals drawn long in y, for the extra enclosure the rules want on one side.
proc via1 {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
  rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
  rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The kit's generator places a device by the lower-left corner of its fixed box (the guard
# ring's centre line), so the centre and the half sizes are read back from that box.
proc device {type name x y args} {
  box ${x}um ${y}um ${x}um ${y}um
  magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
  set child [instance list celldef $name]
  lassign [cellname property $child FIXED_BBOX] x0 y0 x1 y1
  return [list [expr {$x - $x0 * 0.005}] [expr {$y - $y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
}

# via1 on every other source-drain strip of a multi-finger device, from strip j0, over y0..y1
proc strip_vias {cx nf pitch j0 y0 y1} {
  for {set j $j0} {$j <= $nf} {incr j 2} {
    set x [expr {$cx + ($j - $nf / 2.0) * $pitch}]
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
  }
}

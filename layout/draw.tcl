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

# Rows of small devices beside a channel of metal3 tracks (bias and boost): each terminal drops
# a metal2 strap to its track, or to a rail where the net has one (the arrays track and rail).
proc track_strap {x y0 y1} {
  via1 $x $y0
  rect metal2 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

proc to_net {x y net} {
  global track rail
  if {[info exists rail($net)]} {
    track_strap $x $y $rail($net)
  } else {
    track_strap $x $y $track($net)
    via2 $x $track($net)
  }
}

# One device in its guard ring. strips lists the net of each source-drain strip; the gate
# leaves through the li side of the ring that faces the channel, shifted by jog where the
# strips stand too close for a strap beside them.
proc mos {type name x y side w l nf strips gate body {jog 0}} {
  lassign [device $type $name $x $y w $w l $l nf $nf guard 1 viagb 0 viagt 0 viagl 100 viagr 100] cx cy hx hy
  set pitch [expr {$l + 0.29}]
  set j 0
  foreach net $strips {
    to_net [expr {$cx + ($j - $nf / 2.0) * $pitch}] $cy $net
    incr j
  }
  set first [expr {$cx - ($nf - 1) / 2.0 * $pitch}]
  set last [expr {$cx + ($nf - 1) / 2.0 * $pitch}]
  set bar [expr {$cy + $side * ($w / 2.0 + 0.21)}]
  set out [expr {$cy + $side * ($hy + 0.6)}]
  rect metal1 [expr {$first - 0.2}] $bar [expr {$last + 0.2}] [expr {$bar + $side * 0.18}]
  rect metal1 [expr {$first - 0.2}] $bar [expr {$first + 0.2}] [expr {$out + $side * 0.15}]
  set gx [expr {$first - $jog}]
  rect metal1 $gx [expr {$out - 0.15}] [expr {$first + 0.2}] [expr {$out + 0.15}]
  to_net $gx $out $gate
  to_net [expr {$cx - $hx}] $cy $body
  return [expr {$x + 2 * $hx}]
}

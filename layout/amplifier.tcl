# amplifier: two-stage Miller amplifier, Cc over the class-A pull-up
source [file join [file dirname [info script]] draw.tcl]

load amplifier
snap internal

# a g5v0d10v5 array of m rows of nf fingers in one guard ring
proc fet {type name x y w l nf m} {
  lassign [device ${type}_g5v0d10v5 $name $x $y w $w l $l nf $nf m $m guard 1 \
    viagb 0 viagt 0 viagl 100 viagr 100] cx cy
  dict create cx $cx cy $cy w $w l $l nf $nf m $m pitch [expr {$l + 0.29}] \
    gap [expr {$type eq "pfet" ? 1.18 : 1.09}] half [expr {($nf * ($l + 0.29) + 1.34) / 2}]
}
proc strip {d j} {dict with d {expr {$cx + ($j - $nf / 2.0) * $pitch}}}
proc finger {d k} {dict with d {expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}}}
proc row {d r} {dict with d {expr {$cy + ($r - ($m - 1) / 2.0) * ($w + $gap) - $w / 2.0}}}

# metal1 over the gate pads of fingers k0..k1, below or above row r, or between r and r + 1
proc bar {d r side k0 k1} {
  set x0 [expr {[finger $d $k0] - [dict get $d l] / 2.0 + 0.02}]
  set x1 [expr {[finger $d $k1] + [dict get $d l] / 2.0 - 0.02}]
  set yb [row $d $r]
  set yt [expr {$yb + [dict get $d w]}]
  switch $side {
    below {rect metal1 $x0 [expr {$yb - 0.39}] $x1 [expr {$yb - 0.21}]}
    above {rect metal1 $x0 [expr {$yt + 0.21}] $x1 [expr {$yt + 0.39}]}
    between {rect metal1 $x0 [expr {$yt + 0.21}] $x1 [expr {[row $d [expr {$r + 1}]] - 0.21}]}
  }
}

# a dummy's gate pad tied to the guard ring beside it
proc tie {d r side k} {
  set y [expr {$side eq "below" ? [row $d $r] - 0.39 : [row $d $r] + [dict get $d w] + 0.21}]
  set ring [expr {[dict get $d cx] + ($k == 0 ? -1 : 1) * [dict get $d half]}]
  rect metal1 [expr {min($ring - 0.115, [finger $d $k])}] $y [expr {max($ring + 0.115, [finger $d $k])}] [expr {$y + 0.18}]
}

# Via1 on a 0.23 um strip or ring side. The cuts sit on a grid, so the metal1 is widened to
# 0.32 um to keep the cut's border covered across the strip.
proc drop {x y0 y1} {
  rect metal1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
  rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# metal2 over row r from lo to hi above its diffusion, with via1 on the given strips
proc strap {d r lo hi strips {x0 ""} {x1 ""}} {
  set yb [row $d $r]
  if {$x0 eq ""} {set x0 [expr {[strip $d 0] - 0.3}]}
  if {$x1 eq ""} {set x1 [expr {[strip $d [dict get $d nf]] + 0.3}]}
  rect metal2 $x0 [expr {$yb + $lo}] $x1 [expr {$yb + $hi}]
  foreach j $strips {
    drop [strip $d $j] [expr {$yb + $lo + 0.05}] [expr {$yb + $hi - 0.05}]
  }
}

# via1 on every other strip from j0 over y0..y1
proc alternate {d j0 y0 y1} {
  for {set j $j0} {$j <= [dict get $d nf]} {incr j 2} {
    drop [strip $d $j] [expr {$y0 + 0.05}] [expr {$y1 - 0.05}]
  }
}

# via1 on a ring side over y0..y1
proc ring_via {d side y0 y1} {
  drop [expr {[dict get $d cx] + ($side eq "left" ? -1 : 1) * [dict get $d half]}] $y0 $y1
}

# contacts stacked at x, y, on metal pads
proc cut {layers x y} {
  set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
  foreach layer $layers {
    foreach metal [dict get $metals $layer] {
      rect $metal [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    }
  }
  foreach layer $layers {
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  }
}

# strips on the common source of a cross-coupled pair, the dummies' included
set common {0 1 3 5 6}

# NMOS mirror: units of 6/16, M3 and M4 cross-coupled over two rows, a dummy at each row end
set mirror [fet nfet xmirror 10 6 6 16 6 2]
foreach r {0 1} side {below above} {
  tie $mirror $r $side 0
  tie $mirror $r $side 5
}
bar $mirror 0 between 1 4
set y0 [row $mirror 0]
set y1 [row $mirror 1]
strap $mirror 0 0.1 1.8 $common 9.5 109.6
strap $mirror 0 2.1 3.8 4
strap $mirror 0 4.1 5.9 2
strap $mirror 1 0.1 1.8 4
strap $mirror 1 2.1 3.8 2
strap $mirror 1 4.1 5.9 $common 9.5 109.6
foreach side {left right} {
  ring_via $mirror $side [expr {$y0 + 0.15}] [expr {$y0 + 1.75}]
  ring_via $mirror $side [expr {$y1 + 4.15}] [expr {$y1 + 5.85}]
}

# d1 sheet over the inner gate bar, so the diode closes on itself
rect metal2 [expr {[strip $mirror 0] - 0.3}] [expr {$y0 + 4.1}] [expr {[strip $mirror 6] + 0.3}] [expr {$y1 + 1.8}]
foreach k {1 2 3 4} {
  set x [finger $mirror $k]
  rect via1 [expr {$x - 0.5}] [expr {$y0 + 6.3}] [expr {$x + 0.5}] [expr {$y1 - 0.3}]
}

# input pair: units of 13/11, M1 and M2 cross-coupled over two rows with end dummies,
# in one n-well on tail
set pair [fet pfet xpair 25 28 13 11 6 2]
foreach r {0 1} side {below above} {
  tie $pair $r $side 0
  tie $pair $r $side 5
}
bar $pair 0 below 1 2
bar $pair 0 below 3 4
bar $pair 1 above 1 2
bar $pair 1 above 3 4
set p0 [row $pair 0]
set p1 [row $pair 1]
strap $pair 0 0.2 4.1 2
strap $pair 0 4.5 8.5 4
strap $pair 1 4.5 8.5 2
strap $pair 1 8.9 12.8 4
set left [expr {[dict get $pair cx] - [dict get $pair half]}]
set right [expr {[dict get $pair cx] + [dict get $pair half]}]
rect metal2 [expr {$left - 0.3}] [expr {$p0 + 8.9}] [expr {$right + 0.3}] [expr {$p1 + 4.1}]
strap $pair 0 8.9 13 $common
strap $pair 1 0 4.1 $common
ring_via $pair left [expr {$p0 + 9}] [expr {$p1 + 4}]
ring_via $pair right [expr {$p0 + 9}] [expr {$p1 + 4}]

# pair gates: fb and inp each leave one row at the bottom and the other at the top
set a [strip $pair 2]
set b [strip $pair 4]
rect metal1 [expr {$a - 0.4}] 24.6 [expr {$a + 0.4}] [expr {$p0 - 0.21}]
rect metal1 [expr {$b - 0.4}] 23.2 [expr {$b + 0.4}] [expr {$p0 - 0.21}]
rect metal1 [expr {$a - 0.4}] [expr {$p1 + 13.21}] [expr {$a + 0.4}] 59.8
rect metal1 [expr {$b - 0.4}] [expr {$p1 + 13.21}] [expr {$b + 0.4}] 61.4
rect metal2 2 24.6 [expr {$a + 0.4}] 25.4
rect metal2 2 60.6 [expr {$b + 0.4}] 61.4
rect metal2 2 24.6 3 61.4
rect metal2 5.5 23.2 [expr {$b + 0.4}] 24.0
rect metal2 5.5 59.0 [expr {$a + 0.4}] 59.8
rect metal3 5.5 23.2 6.5 59.8
cut via1 $a 25.0
cut via1 $b 23.6
cut via1 $a 59.4
cut via1 $b 61.0
cut via2 6.0 23.6
cut via2 6.0 59.4

# tail source: 26 fingers of 4/8 in two rows, like the vbp reference units
set source [fet pfet xtail 10 64 4 8 13 2]
bar $source 0 between 0 12
bar $source 1 above 0 12
set t0 [row $source 0]
set t1 [row $source 1]
rect metal2 10.3 [expr {$t0 + 0.1}] 118.8 [expr {$t0 + 1.8}]
alternate $source 1 [expr {$t0 + 0.1}] [expr {$t0 + 1.8}]
rect metal2 2 [expr {$t0 + 2.2}] 118.8 [expr {$t1 + 1.8}]
alternate $source 0 [expr {$t0 + 2.2}] [expr {$t0 + 3.9}]
alternate $source 0 [expr {$t1 + 0.1}] [expr {$t1 + 1.8}]
ring_via $source left [expr {$t0 + 2.3}] [expr {$t1 + 1.7}]
rect metal2 10.3 [expr {$t1 + 2.2}] 118.8 [expr {$t1 + 3.9}]
alternate $source 1 [expr {$t1 + 2.2}] [expr {$t1 + 3.9}]

# Class-A pull-up: 165 fingers of 4/8 in 11 rows of 15. The rows sit in rings of 4, 4 and 3
# that share their sides, so that no p-diffusion is 15 um from an n-tap (LU.3).
set rows {}
set y 79
foreach {name m} {xpullup1 4 xpullup2 4 xpullup3 3} {
  if {$y > 79} {
    rect metal1 9.885 [expr {$y - 0.1}] 10.115 [expr {$y + 0.1}]
    rect metal1 135.575 [expr {$y - 0.1}] 135.805 [expr {$y + 0.1}]
  }
  set pullup [fet pfet $name 10 $y 4 8 15 $m]
  for {set r 0} {$r < $m} {incr r} {lappend rows [row $pullup $r]}
  set y [expr {$y + $m * 4 + ($m - 1) * 1.18 + 2.02}]
}
set x0 [expr {[finger $pullup 0] - 3.98}]
set x1 [expr {[finger $pullup 14] + 3.98}]
rect metal1 $x0 [expr {[lindex $rows 0] - 0.39}] $x1 [expr {[lindex $rows 0] - 0.21}]
foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
  rect metal1 $x0 [expr {$low + 4.21}] $x1 [expr {$high - 0.21}]
}

# Each row's vdd strap reaches down over the gate bar below it, and out keeps a thin strap at
# the top of the drains, so that out does not lie over vbp.
set below ""
foreach yb $rows {
  set low [expr {$below eq "" ? $yb - 0.6 : $below + 4.3}]
  rect metal2 2 $low 135.4 [expr {$yb + 2.7}]
  ring_via $pullup left [expr {$low + 0.1}] [expr {$yb + 2.6}]
  alternate $pullup 0 [expr {$yb + 0.1}] [expr {$yb + 2.7}]
  rect metal2 10.3 [expr {$yb + 3.1}] 140.5 [expr {$yb + 3.9}]
  alternate $pullup 1 [expr {$yb + 3.1}] [expr {$yb + 3.9}]
  set below $yb
}

# vdd spine, and vbp from the tail rows to the pull-up rows
rect metal2 2 64 5.5 139
foreach k {2 11} {
  set x [finger $pullup $k]
  rect metal1 [expr {$x - 1}] [expr {$t1 + 4.21}] [expr {$x + 1}] [expr {[lindex $rows 0] - 0.21}]
}
rect metal1 6 76.6 [expr {[finger $pullup 11] + 1}] 77.6

# second stage: 20 fingers of 10/1, sources on vss below, drains on out above
set stage [fet nfet xstage 114 6 10 1 20 1]
set s0 [row $stage 0]
rect metal2 114.3 [expr {$s0 + 0.2}] 146 [expr {$s0 + 4.8}]
alternate $stage 0 [expr {$s0 + 0.2}] [expr {$s0 + 4.8}]
ring_via $stage right [expr {$s0 + 0.3}] [expr {$s0 + 4.7}]
rect metal2 114.3 [expr {$s0 + 5.2}] 140.5 [expr {$s0 + 9.8}]
alternate $stage 1 [expr {$s0 + 5.2}] [expr {$s0 + 9.8}]
bar $stage 0 above 0 19
rect metal1 117 [expr {$s0 + 10.21}] 118 23
cut {via1 via2} 117.5 22.5

# nulling resistor, 28 um of res_high_po 1.41 um wide
device res_high_po_1p41 xzero 122 25 l 28 guard 1 viagl 100 viagr 100
rect metal1 122.8 22 123.74 26
cut {via1 via2} 123.27 22.5
cut {via1 via2 via3} 123.27 56.6
rect metal1 124.4 40 146 41
cut via1 144.75 40.5

# disable switch
set switch [fet nfet xoff 130 27 2 0.5 1 1]
set drain [strip $switch 1]
set o0 [row $switch 0]
rect metal1 129.885 [expr {$o0 + 0.5}] [expr {[strip $switch 0] + 0.115}] [expr {$o0 + 1.5}]
drop $drain [expr {$o0 + 0.1}] [expr {$o0 + 1.9}]
rect metal2 [expr {$drain - 0.26}] 22 [expr {$drain + 0.26}] [expr {$o0 + 1.9}]
cut via2 $drain 22.5
rect metal1 132 [expr {$o0 + 0.5}] 146 [expr {$o0 + 1.5}]
cut via1 144.75 [expr {$o0 + 1}]
set top [expr {$o0 + 2.21}]
rect metal1 [expr {[finger $switch 0] - 0.23}] $top [expr {[finger $switch 0] + 0.23}] 33.5
rect metal1 [expr {[finger $switch 0] - 0.23}] 32.8 142.5 33.5

# gate, d1 and tail joined in metal3 over the devices
rect metal3 60 22 132 23
rect metal3 60 [expr {$y0 + 2.3}] 61.2 [expr {$p1 + 8.3}]
foreach y [list [expr {$y0 + 3}] [expr {$y1 + 3}] [expr {$p0 + 6.5}] [expr {$p1 + 6.5}]] {cut via2 60.6 $y}
rect metal3 40 [expr {$y0 + 4.5}] 41.2 [expr {$p1 + 12.5}]
foreach y [list [expr {$y0 + 6.5}] [expr {$p0 + 2}] [expr {$p1 + 11}]] {cut via2 40.6 $y}
rect metal3 80 [expr {$p0 + 10}] 81.2 [expr {$t1 + 3.6}]
foreach y [list [expr {$p0 + 11}] [expr {$t0 + 1}] [expr {$t1 + 3}]] {cut via2 80.6 $y}

# vss rail and right-hand vss spine; out spine from the second stage to the pull-up
rect metal2 2 0 146 3
rect metal3 14 0.5 15.5 [expr {$y1 + 5.6}]
foreach y [list 1.5 [expr {$y0 + 1}] [expr {$y1 + 5}]] {cut via2 14.75 $y}
rect metal2 143.5 0 146 41
rect metal2 137.5 [expr {$s0 + 5.3}] 140.5 137

# Cc: four 25 x 25 um MIM units on one metal3 bottom plate (out), the top plates (zero)
# joined in metal4 through the gap between the rows of units. The generator's 2 x 2 array
# reaches 28.06 um left of and 26.6 um below the point it is placed at.
set mx 113.64
set my 108
device cap_mim_m3_1 xcc $mx $my w 25 l 25 nx 2 ny 2 bconnect 0 tconnect 1
rect metal3 [expr {$mx - 28.06}] [expr {$my - 26.6}] 140.5 [expr {$my + 25.4}]
rect via2 139.4 [expr {$my - 26}] 140.3 [expr {$my + 25}]
rect metal4 [expr {$mx - 27.665}] [expr {$my - 0.96}] 142.5 [expr {$my - 0.24}]
rect metal4 141.3 56.3 142.5 [expr {$my - 0.24}]
rect metal4 122.9 56.3 142.5 57.1

# ports
pin vdd metal2 2 132 5.5 137
pin vss metal2 2 0 8 3
pin inp metal3 5.5 40 6.5 42
pin fb metal2 2 40 3 42
pin out metal2 137.5 60 140.5 62
pin vbp metal1 6 76.6 8 77.6
pin en_n metal1 140.5 32.8 142.5 33.5

gds write amplifier.gds
quit -noprompt

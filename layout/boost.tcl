# boost: push-pull output pair, each in its own guard ring, and the two comparator-output clamps above it
source [file join [file dirname [info script]] draw.tcl]

load boost
snap internal

set nf 50
set pitch 1.29
set span [expr {$nf / 2.0 * $pitch + 0.67}]

# pull-down, 50 fingers of 3/1: K = 50 against the detector's 3/1 diode
set dw 3.0
lassign [device nfet_g5v0d10v5 xdown 0 0 w $dw l 1 nf $nf guard 1 viagb 0 viagt 0 viagl 100 viagr 100] dx dy

# pull-up, 50 fingers of 5/1: K = 50 against the detector's 5/1 diode
set uw 5.0
lassign [device pfet_g5v0d10v5 xup 0 8 w $uw l 1 nf $nf guard 1 viagb 0 viagt 0 viagl 100 viagr 100] ux uy

set left [expr {$dx - $span - 2.0}]
set right [expr {$dx + $span + 2.0}]

# pull-down sources to vss_boost, drains to out
set source_low [expr {$dy - $dw / 2 + 0.1}]
set source_high [expr {$dy - 0.2}]
rect metal2 $left $source_low [expr {$dx + $span}] $source_high
strip_vias $dx $nf $pitch 0 $source_low $source_high
set down_drain_low [expr {$dy + 0.2}]
set down_drain_high [expr {$dy + $dw / 2 - 0.1}]
rect metal2 [expr {$dx - $span}] $down_drain_low $right $down_drain_high
strip_vias $dx $nf $pitch 1 $down_drain_low $down_drain_high

# pull-up sources and guard ring to vdd_boost, drains to out
set supply_low [expr {$uy + 0.3}]
set supply_high [expr {$uy + $uw / 2 - 0.1}]
rect metal2 $left $supply_low [expr {$ux + $span}] $supply_high
strip_vias $ux $nf $pitch 0 $supply_low $supply_high
rect via1 [expr {$ux - $span - 0.13}] [expr {$supply_low + 0.05}] [expr {$ux - $span + 0.13}] [expr {$supply_high - 0.05}]
set up_drain_low [expr {$uy - $uw / 2 + 0.1}]
set up_drain_high [expr {$uy - 0.3}]
rect metal2 [expr {$ux - $span}] $up_drain_low $right $up_drain_high
strip_vias $ux $nf $pitch 1 $up_drain_low $up_drain_high

# out strap on the right, wide for the 1.7 mA edge spike
rect metal2 [expr {$right - 2.0}] $down_drain_low $right $up_drain_high

# gates: one metal1 bar over each row of gate contacts, leaving over the ring side that has no metal1
set gate_x0 [expr {$dx - ($nf - 1) / 2.0 * $pitch - 0.48}]
set gate_x1 [expr {$dx + ($nf - 1) / 2.0 * $pitch + 0.48}]
set bar [expr {$dy - $dw / 2 - 0.39}]
rect metal1 $gate_x0 $bar $gate_x1 [expr {$bar + 0.18}]
rect metal1 [expr {$dx - 0.5}] -1.5 [expr {$dx + 0.5}] $bar
set bar [expr {$uy + $uw / 2 + 0.21}]
rect metal1 $gate_x0 $bar $gate_x1 [expr {$bar + 0.18}]
set top [expr {$uy + $uw / 2 + 3.0}]
rect metal1 [expr {$ux - 0.5}] $bar [expr {$ux + 0.5}] $top

# ports
pin vdd_boost metal2 $left $supply_low [expr {$left + 1.0}] $supply_high
pin vss_boost metal2 $left $source_low [expr {$left + 1.0}] $source_high
pin out metal2 [expr {$right - 2.0}] $down_drain_low $right $up_drain_high
pin pull_up_n metal1 [expr {$ux - 0.5}] [expr {$top - 1.0}] [expr {$ux + 0.5}] $top
pin pull_down metal1 [expr {$dx - 0.5}] -1.5 [expr {$dx + 0.5}] -0.5
# substrate ring of the pull-down on vss: a stub off its right side, out past the out strap
set ring_x [expr {$dx + $span}]
rect metal1 [expr {$ring_x - 0.1}] [expr {$dy - 0.5}] [expr {$ring_x + 4.0}] [expr {$dy + 0.5}]
pin vss metal1 [expr {$ring_x + 3.0}] [expr {$dy - 0.5}] [expr {$ring_x + 4.0}] [expr {$dy + 0.5}]

# Clamps and their references above the pair (widths per finger): an NMOS row, a channel of metal3 tracks, one a
# net, and a PMOS row, as in the bias cell. Each terminal drops a metal2 strap to its track;
# the tracks run from the nets of the NMOS row alone up to those of the PMOS row alone, so that
# no strap from below passes one from above.
set gap 3.0
set track_pitch 1.2
set nets {ref_down_mid vbn pull_down pull_up_n clamp_up ref_down ref_up clamp_down vbp ref_up_mid}

set block_left [expr {$left + 0.3}]
set rail(vss) [expr {$top + 3.0}]
set n_bottom [expr {$rail(vss) + 2.0}]
set n_top [expr {$n_bottom + 15.0}]
for {set k 0} {$k < [llength $nets]} {incr k} {
  set track([lindex $nets $k]) [expr {$n_top + 1.5 + $k * $track_pitch}]
}
set p_bottom [expr {$n_top + 3.0 + [llength $nets] * $track_pitch}]
set rail(vdd) [expr {$p_bottom + 18.0}]

# NMOS row, leaving lanes over the pair's centre for pull_up_n and pull_down
set up_x $ux
set down_x [expr {$dx + 3.0}]
set x $block_left
set x [expr {$gap + [mos nfet_g5v0d10v5 xrefdown1 $x $n_bottom 1 10 1 4 {vss ref_down_mid vss ref_down_mid vss} ref_down_mid vss]}]
set x [expr {$gap + [mos nfet_g5v0d10v5 xrefdown2 $x $n_bottom 1 10 1 4 {ref_down_mid ref_down ref_down_mid ref_down ref_down_mid} ref_down vss]}]
set x [expr {$gap + [mos nfet_g5v0d10v5 xclampdown $x $n_bottom 1 1 1 1 {pull_down clamp_down} ref_down vss]}]
set x [expr {$gap + [mos nfet_g5v0d10v5 xlimitup $x $n_bottom 1 2.5 2 1 {vss clamp_up} vbn vss]}]
set x [expr {$down_x + $gap}]
set x [expr {$gap + [mos nfet_g5v0d10v5 xfeedup $x $n_bottom 1 0.5 16 1 {vss ref_up} vbn vss]}]
set n_right $x

# PMOS row
set x $block_left
set x [expr {$gap + [mos pfet_g5v0d10v5 xrefup1 $x $p_bottom -1 10 1 8 {vdd ref_up_mid vdd ref_up_mid vdd ref_up_mid vdd ref_up_mid vdd} ref_up_mid vdd]}]
set x [expr {$gap + [mos pfet_g5v0d10v5 xrefup2 $x $p_bottom -1 10 1 8 {ref_up_mid ref_up ref_up_mid ref_up ref_up_mid ref_up ref_up_mid ref_up ref_up_mid} ref_up vdd]}]
set x [expr {$gap + [mos pfet_g5v0d10v5 xfeeddown $x $p_bottom -1 2.2 16 1 {vdd ref_down} vbp vdd]}]
set x [expr {$gap + [mos pfet_g5v0d10v5 xclampup $x $p_bottom -1 4 1 1 {pull_up_n clamp_up} ref_up vdd]}]
set x [expr {$gap + [mos pfet_g5v0d10v5 xlimitdown $x $p_bottom -1 11 2 1 {vdd clamp_down} vbp vdd]}]
set block_right [expr {max($x, $n_right, $right + 2.5)}]

# rails and tracks
rect metal2 $block_left [expr {$rail(vss) - 1.0}] $block_right [expr {$rail(vss) + 1.0}]
pin vdd metal2 $block_left [expr {$rail(vdd) - 1.0}] $block_right [expr {$rail(vdd) + 1.0}]
foreach net $nets {
  rect metal3 $block_left [expr {$track($net) - 0.25}] $block_right [expr {$track($net) + 0.25}]
}
foreach net {vbn vbp} {
  pin $net metal3 [expr {$block_right - 1.0}] [expr {$track($net) - 0.25}] $block_right [expr {$track($net) + 0.25}]
}

# The clamp rail's vss reaches the pair's substrate stub past the out strap, on metal2.
set vss_x [expr {$ring_x + 3.5}]
# It lands above the port, where the top level stacks its own vias.
rect metal1 [expr {$vss_x - 0.3}] $dy [expr {$vss_x + 0.3}] [expr {$dy + 1.6}]
via1 $vss_x [expr {$dy + 1.2}]
rect metal2 [expr {$vss_x - 0.3}] [expr {$dy + 0.9}] [expr {$vss_x + 0.3}] [expr {$rail(vss) + 1.0}]

# Comparator outputs: metal3 lanes up through the vss rail and the NMOS row, metal2 across
# the channel's lower tracks to their own.
proc lane {x y0 net} {
  global track n_top
  set turn [expr {$n_top + 0.6}]
  via2 $x $y0
  rect metal3 [expr {$x - 0.3}] [expr {$y0 - 0.3}] [expr {$x + 0.3}] $turn
  via2 $x $turn
  rect metal2 [expr {$x - 0.15}] $turn [expr {$x + 0.15}] $track($net)
  via2 $x $track($net)
}
# Each lane leaves its gate's metal1 below the port, where the top level stacks its own vias.
set up_y [expr {$top - 2.0}]
via1 $up_x $up_y
lane $up_x $up_y pull_up_n
set down_y 0.2
via1 $dx $down_y
rect metal2 [expr {$dx - 0.13}] [expr {$down_y - 0.19}] $down_x [expr {$down_y + 0.19}]
lane $down_x $down_y pull_down

gds write boost.gds
quit -noprompt

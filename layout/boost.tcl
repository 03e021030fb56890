# boost: push-pull output pair, each in its own guard ring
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

gds write boost.gds
quit -noprompt

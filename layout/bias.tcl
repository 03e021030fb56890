# bias: reference diode, 1:1 sink, vbp diode and enable switches
source [file join [file dirname [info script]] draw.tcl]

load bias
snap internal

# Devices sit in two rows around a channel of metal3 tracks, one a net. Each terminal
# drops a metal2 strap from its strip or gate to its track or its supply rail.
set gap 3.0
set track_pitch 1.2
set nets {ibias vbn en en_n vbp}

# rails and channel
set rail(vss) -2.0
set n_top 9.0
for {set k 0} {$k < [llength $nets]} {incr k} {
  set track([lindex $nets $k]) [expr {$n_top + 1.5 + $k * $track_pitch}]
}
set p_bottom [expr {$n_top + 3.0 + [llength $nets] * $track_pitch}]
set rail(vdd) [expr {$p_bottom + 22.0}]

# NMOS row: MREF and MSINK as an ABBA row of single 5/8 units
# The units share no diffusion. Drawn as one row of shared-diffusion fingers, every other finger
# was extracted with drain and source exchanged, and then every point of a DC sweep of the buffer
# needed gmin stepping (doc/failures/reversed-mirror-fingers.md).
set x 0
foreach {name drain} {xref_a ibias xsink_a vbp xsink_b vbp xref_b ibias} {
  set x [expr {$gap + [mos nfet_g5v0d10v5 $name $x 0 1 5 8 1 [list vss $drain] vbn vss]}]
}
set x [expr {$gap + [mos nfet_g5v0d10v5 xclose $x 0 1 4 0.5 1 {vbn ibias} en vss 1.2]}]
set x [expr {$gap + [mos nfet_g5v0d10v5 xoffn $x 0 1 2 0.5 1 {vss vbn} en_n vss 1.2]}]
set x [expr {$gap + [mos nfet_g5v0d10v5 xinvn $x 0 1 2 0.5 1 {vss en_n} en vss 1.2]}]
set n_right $x

# PMOS row: the vbp diode in 4/8 fingers like its mirrors, then its decoupling and the switches
set x 0
set x [expr {$gap + [mos pfet_g5v0d10v5 xpref $x $p_bottom -1 4 8 11 {vdd vbp vdd vbp vdd vbp vdd vbp vdd vbp vdd vbp} vbp vdd]}]
set x [expr {$gap + [mos pfet_g5v0d10v5 xdecap $x $p_bottom -1 20 10 1 {vdd vdd} vbp vdd]}]
set x [expr {$gap + [mos pfet_g5v0d10v5 xpoff $x $p_bottom -1 4 0.5 1 {vdd vbp} en vdd 1.2]}]
set x [expr {$gap + [mos pfet_g5v0d10v5 xoffi $x $p_bottom -1 4 0.5 1 {vdd ibias} en vdd 1.2]}]
set x [expr {$gap + [mos pfet_g5v0d10v5 xinvp $x $p_bottom -1 4 0.5 1 {vdd en_n} en vdd 1.2]}]
set right [expr {max($x, $n_right)}]

# rails, tracks and ports
set left -3.0
pin vss metal2 $left [expr {$rail(vss) - 1.0}] $right [expr {$rail(vss) + 1.0}]
pin vdd metal2 $left [expr {$rail(vdd) - 1.0}] $right [expr {$rail(vdd) + 1.0}]
foreach net $nets {
  rect metal3 $left [expr {$track($net) - 0.25}] $right [expr {$track($net) + 0.25}]
  pin $net metal3 $left [expr {$track($net) - 0.25}] [expr {$left + 1.0}] [expr {$track($net) + 0.25}]
}

select top cell
drc check
drc catchup
puts "drc: [drc listall why]"
gds write bias.gds
quit -noprompt

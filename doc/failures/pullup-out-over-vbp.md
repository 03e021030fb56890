# Output coupled onto vbp through the pull-up straps

The first pull-up straps alternated out and vdd sheets that each spanned two rows, so five out sheets lay over the metal1 bars that carry vbp between the rows. The extracted amplifier had 323 fF from out to vbp. With it, the rising 0.5 to 2.5 V step settled in 0.825 us at tt against 0.699 us on the schematic, and the fall in 0.672 us against 0.702 us (`signoff sim signoff/arnica_slew.toml settle --corner tt`, extracted amplifier and boost, and the same with `--schematic`).

Cause: a 2 V rise of out lifts vbp through that capacitance, so the tail, the pull-up and the detector's tail all lose current while the output slews. A fall does the opposite.

Fix: each row's vdd strap now reaches down over the gate bar below it, and out keeps a 0.8 um strap at the top of the drains. The coupling fell to 162 fF and the rise to 0.809 us (fall 0.688 us).

The rest of the gap to the schematic comes from capacitance that the design carries. The extracted netlist without any parasitic capacitor settles in 0.696 us, the schematic's figure. Leaving out only the capacitors on tail gives 0.764 us, on zero 0.761 us, on out 0.746 us and on vbp 0.789 us (settle bench at tt, on copies of the extracted netlist). The pair's n-well is on tail and puts 249 fF on it to the substrate, which the rising input must charge from the tail current. Each MIM unit brings 55 to 60 fF of fringe between its plates that the kit's area-only model does not hold, which makes Cc 4.7% larger than drawn. The well stays on tail for headroom, and the fringe belongs to the kit's generator.

# Settling time jumped when the amplifier was resized for offset

## What failed

A larger input pair (36/9 or 48/12 in place of 26/6.5) and a longer mirror load (24/12 or 24/16 in place of 32/8), sized for the 5 mV error stretch row, raised the settle bench's 5 mV settling time at tt from 0.75 to 0.90-0.94 us, and at ss_hot from 0.92 to 1.10-1.13 us.

## Cause

The old sizing settled the rising step with a 4.9 mV overshoot, just inside the 5 mV band, so its 0.75 us was on a cliff: at a 4 mV band the same waveform settles at 0.95 us. The larger pair lowers the pair's transit frequency and the longer load lowers the mirror pole, which together took 4 to 9 degrees of full-load phase margin. The overshoot grew past 5 mV and the settling time moved out by one ring.

## Fix

The tail went from 22 to 26 units (20 to 24 uA), which brings the Miller slew to about 4.6 V/us and the unity-gain frequency with the full load to 1.6 MHz, and the nulling resistor went from 2 to 28 um (0.74 to 6.7 kOhm), which places a left-half-plane zero near 5 MHz. The overshoot is now at most 2.7 mV at tt and 2.0 mV at ss_hot, the settling time is 0.67/0.62 us at tt and 0.85/0.80 us at ss_hot (rise/fall), and it moves by less than 0.03 us between a 3 mV and a 6 mV band.

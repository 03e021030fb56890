# Rising step slowed by an undersized boost

The first cut had a boost ratio K of 34 and a class-A current of about 90 uA. The rising step took 1.56 us at tt, with a 120 mV overshoot and a slow tail. During the slew the second-stage gate fell by 300 mV, because the boost and the class-A pull-up together carried less than the load current at the Miller slew, so the amplifier output stage ran out of drive, and on arrival the gate had to be recharged through Cc.

Cause: the boost was sized so that boost plus class-A current matched the load at the Miller slew. The second stage keeps sinking its own bias while it slews, so it is the boost alone that must carry the load current, CL times I_tail/Cc, about 0.44 mA.

Fix: the class-A current is 150 uA as planned, and K is 50 on both sides, so each boost device carries 50 x (10 - 1.8) uA, about 0.41 mA, at full excursion. The step then settles in 0.75 us rising and 0.70 us falling at tt on the schematic (settle bench), with the gate moving by at most 85 mV.

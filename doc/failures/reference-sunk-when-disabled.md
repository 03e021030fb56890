# Reference current sunk to vss when disabled

The startup bench showed 11.0 uA of supply current with en low at tt (10.9 to 11.1 uA over the corners), against the near-zero current that the disabled mode should draw.

The disable switch on the ibias pin was an NMOS to vss. The reference current flows into the pin from vdd, so this switch kept all of it flowing from vdd to vss, plus the 1 uA of the bench's 5 MOhm.

The switch is now a PMOS from ibias to vdd, gated by en. The pin then sits about 15 mV above vdd, so the reference source has no voltage across it and stops. In the bench its ideal current source circulates back into vdd instead. The disabled supply current is now 0.06 to 0.9 nA over the four corners, and enabled operation is unchanged (quiescent current within 0.01 uA).

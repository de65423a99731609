Plain transmission gate at mid-rail
===================================

A plain transmission gate could not meet the mid-rail resistances. At
ss_cold a 1 um nmos plus a 1 um pmos at 0.54 V measured 247 kohm and
533 kohm (about 170 kohm together), because both devices have only about
0.05 V of drive there before body effect. gate_reset alone would have needed
about 120 um per half, several times the clock power budget. Every mid-rail
instance now uses boot_switch, whose nmos keeps about 0.95 V of drive and
measures about 2 kohm um at ss_cold.

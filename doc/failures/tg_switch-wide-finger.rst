Wide single finger
==================

s1_top with a single 28 um pmos finger measured 16.6 kohm at 0.68 V
(ss_cold) in runs/ron_sweep.sp, where 28 times the 1 um figure predicts
0.6 kohm. The sg13_lv_pmos model gives a single 28 um finger 20 kohm, while
14 fingers of 2 um give 0.6 kohm. Fingers up to 14 um scale normally. The
tg_switch and boot_switch devices now set ng from the width so no finger
exceeds 5 um, with the junction areas from the kit formula for ng fingers.

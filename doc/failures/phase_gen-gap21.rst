phase_gen: phi2 fall to phi1 rise gap too long
==============================================

The first schematic delayed both edges of phi1 with two symmetric long-channel inverters
(L = 0.5 um) to make phi1e fall 0.3 ns ahead of phi1. That delay also sat in the loop from phi2 fall
to phi1 rise, so gap21 was 0.75 ns at tt and 1.1 ns at ss_cold. The delay line is now asymmetric
(a long PMOS in the first inverter and a long NMOS in the second), which slows only the phi1 fall.
gap21 dropped to 0.54 ns at tt while phi1e still leads phi1 by 0.29 ns.

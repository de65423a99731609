phase_gen: smpb crossed late at ss_cold
=======================================

With the always-on transmission gates sized like the first inverter of the true path, smpb rose
62 ps after smp fell at ss_cold (30 ps at tt), and phi2b fell 44 ps after phi2 rose. The gates passed
one edge much slower than the inverter they stand in for. The phi pairs now use a wider NMOS in
the transmission gate (0.45 um), phi1e uses 0.3 um, and the smp gate has a 2 um PMOS, because the
late edge there is the rising one. The worst crossing difference is 19 ps at ss_cold.

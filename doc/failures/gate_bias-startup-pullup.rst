Start-up node not released at ss_cold
======================================

With the reference running, node ``start`` sat at 0.49 V at ss_cold, only
0.13 V below the point where MS3 begins to inject current into the
reference. The pull-up MS1 (0.15u/10u) carried 0.45 to 0.71 uA, more than
the 1 um sense device MS2 could sink. MS1 is now 0.15u/40u (0.11 to
0.18 uA) and MS2 is a copy of MN1, so ``start`` sits at 3 mV at every
corner and MS3 leaks less than 0.1 nA.

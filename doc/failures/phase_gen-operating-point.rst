phase_gen: operating point fails at ss_cold
===========================================

After the phi1 delay line was given long-channel devices, ``runs/phase_timing.sp`` stopped at
ss_cold with "Transient op failed, timestep too small" after gmin and source stepping had both
failed. The cross-coupled NOR latch and its long feedback loops through the output drivers give
the Newton iteration no starting point, although the state with clk low is unique. The deck now
sets ``.nodeset`` on the eight outputs to the phase 1 state (phi1, phi1e, phi2b and smpb high),
and the operating point converges at every corner without gmin stepping. A bench that contains
phase_gen needs the same nodeset.

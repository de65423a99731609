Operating point fails at ss_cold
================================

Symptom
  The gain and psrr10 benches at ss_cold stopped with "Transient op failed, timestep too small",
  and the node voltages of the operating point were NaN, starting at the gate of a bootstrapped
  switch.

Cause
  In the operating point every bootstrapped switch is off, so its bootstrap capacitor and gate
  node float. At -40 C the junction leakage is too small to tie them down, and the matrix is
  singular.

Fix
  Every bench runs with ``rshunt=1e12``, which puts 1 Tohm from each node to ground. Its 1 pA per
  volt is far below any current in the design, and its time constant with the smallest node
  capacitance is longer than any run.

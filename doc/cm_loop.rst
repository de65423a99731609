Common-mode loop
================

The common-mode detector (``cm_detector``) couples both outputs through 25 fF onto a sense node
that is held at vss in phi1 and released in phi2. A small nmos tracks the sense node onto a 10 fF
hold node during phi2 and holds the change at its end. A pmos pair, whose tail is gated on in
phi1 only, compares the hold node with vss and drives the loop filter (100 fF) through an nmos
mirror. The loop-filter voltage vctl steers part of the reference current in ``gate_bias`` between
the nmos and pmos replicas. A rise of vctl raises vbn and vbp, so the nmos devices get stronger and
the pmos devices weaker.

Authority run
-------------

``make authority`` runs ``runs/authority.sp`` at each corner. The whole amplifier starts from its
operating point with vctl set to 0.2, 0.25, 0.3, 0.35 and 0.4 V, at maximum gain and zero input,
and the deck prints vctl at the start of the second amplification phase, the change of the output
common mode over that phase, and the reservoir midpoint at its end. The figures below come from
the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - vctl at the second phi2 (V)
     - Output common-mode drift over phi2 (mV)
     - Midpoint at the end of phi2 (V)
   * - tt
     - 0.461 to 0.477
     - -9.6 to -12.8
     - 0.543 to 0.556
   * - ss_cold
     - 0.367 to 0.476
     - -47.0 to -49.2
     - 0.486 to 0.496
   * - ff_hot
     - 0.284 to 0.352
     - +25.9 to +29.8
     - 0.586 to 0.602

The run does not isolate the authority yet. The loop filter moves by up to 0.27 V within the first
cycle, whatever its start, so vctl is not held at the stepped values, and the drift over phi2 is
dominated by effects that the loop does not control (switch feedthrough and charge injection at
the phase edges), which differ in sign between ss_cold and ff_hot. The cmloop bench therefore
measures no settling (see *Loop filter runs to its limit*), and both loop rows stay in
``signoff/pending``.

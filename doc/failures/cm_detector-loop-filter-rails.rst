Loop filter runs to its limit
=============================

Symptom
  In the cmloop bench the reservoir midpoint is already within 5 mV of its final value at the
  first cycle, so no settling is measured. The authority run shows vctl jumping to about 0.45 to
  0.5 V at tt within one cycle from any start between 0.2 and 0.4 V, while ``gate_bias`` steers
  only within about 80 mV of 0.3 V.

Cause
  The integrator step is far too large: about 2 uA of tail on 100 fF for 11 ns gives a gain of
  several volts per volt of hold-node change. The gated tail also starves the mirror diode in phi2,
  so at each turn-on the output side charges the loop filter before the mirror pulls, which adds a
  positive offset every cycle. A variant with the tail always on still railed in the authority run
  and was not kept.

Fix
  Open. The integrator needs a step of about 0.1 to 0.3 of the loop's authority: a smaller tail
  or a larger loop filter, an output switch instead of a gated tail, and a reference side whose
  level matches the sense node after its own reset. The loop rows stay in ``signoff/pending``.

Gates step down when phi1 falls
===============================

Symptom
  With the inner nodes read cycle by cycle (a copy of the function bench started from its
  operating point, maximum gain, zero input, schematic), all four core gates step down together
  between the end of the gate reset and the start of amplification. At cycle 10 the nmos and pmos
  gates step by -79 and -73 mV at tt, -73 and -69 mV at ss_cold and -89 and -82 mV at ff_hot, and
  the reservoir midpoint ends amplification 65, 78 and 77 mV below vdd/2. The outer plates of the
  input capacitors float during amplification, so any charge that reaches them at the fall of
  phi1 stays on the gates for the whole phase.

Cause
  The input network alone (two track switches, the input short, the gate reset switches, the four
  input capacitors and the core devices as gate loads, tt) shows the track switches moving the
  outer plates by -42 mV when they open, while the gate reset switches, which open first, add only
  about -1 mV. At turn-off the bootstrap capacitor was recharged at once: its bottom plate was
  pulled to vss and its top to vdd while M5 and the main device still conducted, so the recharge
  drew charge from both sides of the switch (the source node dipped 37 mV behind its 500 ohm).
  The rest is the channel and overlap charge of the 5 um track devices, which lands on a node of
  only about 300 fF once the gates float, and the edges at the fall of phi1 and the rise of phi2
  that reach the gates through the core devices.

Fix
  Partial. ``boot_switch`` now recharges its capacitor only after a delayed copy of enb (M12 in
  series with the bottom-plate reset, M17 in series with the top recharge, two long-channel
  inverters M13 to M16). The track switches then move the outer plates by -34 mV in the input
  network, and in the whole circuit the gate step falls to -70 and -64 mV at tt, -66 and -61 mV
  at ss_cold and -77 and -68 mV at ff_hot, with the midpoint 51, 72 and 60 mV below vdd/2. The
  balanced S2 pair (see *Common-mode loop without range*) takes the step at tt to about -45 mV
  for the nmos gates and -37 mV for the pmos gates. That is still far above a few millivolts.

  Two further trials were run on copies and not kept. Releasing the gates after the input plates
  (track switches on phi1e, gate reset on phi1 with the bootstrap on the vbn and vbp side) gave
  -57 and -51 mV at tt, -59 and -55 mV at ss_cold and -58 and -50 mV at ff_hot. It changes the
  sampling order of the architecture and needs its own review first. A slower gate discharge moved
  the step into amplification without shrinking it. The remaining step comes from the channel
  charge of the switches that open last and from the edges of phi1 and phi2 through the core, and
  it stays open with the common-mode loop rows in ``signoff/pending``.

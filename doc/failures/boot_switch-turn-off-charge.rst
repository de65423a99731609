Gates step down when phi1 falls
===============================

Symptom
  All four core gates step down together between the end of the gate reset and the start of
  amplification. The gates float from the fall of phi1e and the outer plates of the input
  capacitors (xp, xn) float from the fall of phi1, so any charge that reaches them before phi2
  rises stays on the gates for the whole phase.

  The step was read in a copy of the gain bench started from its operating point, at maximum
  gain with zero input, in cycle 30 (schematic). It is the common-mode change of each gate pair
  from 0.3 ns before phi1e falls to the instant at which phi2 has risen to a tenth of vdd. The
  column "2 ns into phi2" is the same change read 2 ns later, once the SAR load has pulled the
  outputs back towards vcm.

  ======== ============================ =========================== =====================
  Corner   Step at the start of phi2     Step 2 ns into phi2          Outputs at the start
           (nmos, pmos)                  (nmos, pmos)                 of phi2
  ======== ============================ =========================== =====================
  tt       -67.4, -61.3 mV               -38.4, -31.3 mV              -84 mV
  ss_cold  -40.1, -35.6 mV               -26.8, -21.2 mV              -9 mV
  ff_hot   -72.6, -63.1 mV               -53.3, -43.6 mV              -81 mV
  ======== ============================ =========================== =====================

Cause
  The same records were read with one block at a time made ideal (a copy only), and the input
  network was run alone (track switches, input short, gate reset, input capacitors and the core
  devices as gate loads, with the outputs and source nodes held). Three parts add up.

  - The track switches leave their channel and overlap charge on xp and xn as they open. The
    node that takes it is small, because the gates float by then and the input capacitors only
    reach ground through the gate capacitance. In the input network this moves the gates by
    -30.3 and -28.5 mV at tt, -25.6 and -24.1 mV at ss_cold and -32.7 and -30.1 mV at ff_hot. The
    figure rises with the input common mode (-25 mV at 0.3 V, -35 mV at 0.9 V, tt).
  - The gate reset switches kick the gates and plates down by about 18 mV at tt when phi1e falls. The
    track switch pulls the plates back with a time constant of about 0.1 ns at tt, but phi1
    falls 0.25 to 0.42 ns later, so 6 to 13 mV of it is still missing when the plates are
    released. This part is set by the phase timing, not by the track switch.
  - The outputs float from the fall of phi1 and the source nodes are still held at the rails by
    the precharge, so the inverters pull the outputs down until phi2 rises. The outputs reach
    the gates through the gate-drain capacitance, which is a large part of the capacitance of
    the floating gates. With ideal track switches (a copy) the outputs fall 182 mV at tt before
    phi2 rises and take the gates down 52 mV. This coupling goes away as the SAR load pulls the
    outputs back in phi2, so it leaves no charge behind.

Fix
  A dummy nmos is placed on each outer plate (``xdtp``, ``xdtn`` in ``godfia.spice``). Its
  source and drain are on the plate and its gate is phi1b, so it turns on as the track switch
  turns off and takes back the charge that the switch leaves. Its gate swings only to vdd while
  the switch gate is bootstrapped, so the width comes from the input network, not from the usual
  half size. With 5 um the track part was -7.2, -8.2 and -6.2 mV (nmos, tt, ss_cold, ff_hot),
  with 10 um +7.6, +3.6 and +11.4 mV, so 7.5 um (two fingers) was kept. It leaves -1.3, -2.6 and
  +0.9 mV, and +6.5 and -6.5 mV at tt with an input common mode of 0.3 and 0.9 V. The track switches themselves
  are unchanged. The dummies add an estimated 10 fF of junction and overlap to each plate in
  phi1, under 1% of the 2 pF that the track switch settles. The sampling order is unchanged: the gate reset opens on phi1e, then the track
  switches on phi1.

  Read again in the same copy of the gain bench (cycle 30, schematic):

  ======== ============================ =========================== =====================
  Corner   Step at the start of phi2     Step 2 ns into phi2          Outputs at the start
           (nmos, pmos)                  (nmos, pmos)                 of phi2
  ======== ============================ =========================== =====================
  tt       -51.4, -46.5 mV               -3.5, +2.5 mV                -159 mV
  ss_cold  -34.2, -30.7 mV               -9.9, -5.2 mV                -85 mV
  ff_hot   -48.1, -40.1 mV               -11.3, -3.1 mV               -146 mV
  ======== ============================ =========================== =====================

  The charge that stays for the amplification is now a few millivolts at tt and about 10 mV at
  ss_cold and ff_hot. The step read at the start of phi2 is still 30 to 50 mV, because it is now
  set by the outputs drooping under the precharge while they float. Without the dummy the
  gate drop had slowed that droop, so the outputs now fall further. That part needs the
  precharge to end no later than the output reset (phi1), or the output reset to be held
  until phi2 starts, and is not a matter of the switches.

  The gain bench prints the step as ``gate_step_mv`` (the larger of the two pairs, cycles 60 to
  62, at the start of phi2). Its row ``gate_step`` holds it to 10 mV. With the dummies, from the
  schematic (``signoff sim signoff/godfia.toml gain --schematic``):

  ======== ======= ======= ======= ======= ======= ========== ========== =============
  Corner   gain0   gain1   gain2   gain3   gain4   Step min   Step max   gate_step_mv
  ======== ======= ======= ======= ======= ======= ========== ========== =============
  tt       1.49    6.42    10.79   14.79   18.56   3.77       4.93       51.5
  ss_cold  5.15    9.16    13.18   16.68   19.69   3.01       4.02       36.2
  ff_hot   3.59    8.09    12.21   16.06   19.74   3.69       4.50       49.2
  ======== ======= ======= ======= ======= ======= ========== ========== =============

  Gains and steps are in dB. The row is not met until the output droop is removed.

Earlier trials
  Recharging the bootstrap capacitor only after a delayed copy of enb (M12, M17 and the
  long-channel inverters M13 to M16 in ``boot_switch``) stopped the recharge from drawing charge
  through the switch, and is kept. Releasing the gates after the input plates (track switches on
  phi1e, gate reset on phi1) gave -57 and -51 mV at tt and changes the sampling order of the
  architecture, so it was not kept. A slower gate discharge of the track switch moved the step
  into amplification without shrinking it, because only 0.5 ns separates the fall of phi1 from
  the rise of phi2.

  A copy that held the output reset until phi2 starts (reset on phi1 or the precharge pulse,
  through a NOR gate) removed the output droop and took the step at tt from 51.5 to 21.4 mV for
  the nmos gates and 16.6 mV for the pmos gates (gain bench, schematic core). The rest is the
  gate reset's own kick at the fall of phi1e. It changes the reset timing of the architecture and
  still misses 10 mV, so it was not kept, and the ``gate_step`` row stays in ``signoff/pending``.

FIA core
========

``fia_core`` holds the two inverters, the four input capacitors and the reservoir array. Each
inverter has its own nmos and pmos gate, reached through a 1 pF cap_cmim whose top plate is the
gate. During amplification the outer plates of the input capacitors are shorted, so the gates step
by minus and plus half the sampled differential input, and the inverters integrate their current
difference on the output load while the reservoir drains.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - MPA, MPB
     - 32 fingers of 2 um / 0.3 um
     - 32 pmos replica units, so the start current is 32 times the replica current
   * - MNA, MNB
     - 32 fingers of 1 um / 0.3 um
     - 32 nmos replica units
   * - CPA, CNA, CPB, CNB
     - 25.8 um square, 1.0 pF
     - gate-node kT/C and about 0.9 coupling against the gate load
   * - CB1, CB2
     - two anti-parallel halves, 0.144 pF in all
     - lowest gain setting
   * - CS1A/B to CS4A/B
     - 0.103, 0.206, 0.453 and 1.21 pF per segment
     - near-equal steps in dB, from the sweep below
   * - MS1T to MS4T, MS1B to MS4B
     - 1 to 8 um pmos, 0.5 to 4 um nmos
     - rail-side segment switches, scaled with the segment
   * - MT, MI
     - minimum
     - tie-offs of a disabled segment to the rails, and the local enable inverters

Gain against reservoir size
---------------------------

The segment sizes were taken from an exploratory transient of the two inverters alone, with
ideal switches, ideal gate steps of plus and minus 5 mV, replica diodes fed from ideal currents of
1 uA, and 0.55 pF on each output. That deck is not part of the project. It gave the
following gains in dB:

.. list-table::
   :header-rows: 1

   * - CRES (pF)
     - tt
     - ss_cold
     - ff_hot
   * - 0.125
     - 2.5
     - 2.8
     - 2.3
   * - 0.25
     - 7.6
     - 8.1
     - 7.4
   * - 0.5
     - 12.1
     - 12.7
     - 11.9
   * - 1
     - 16.1
     - 16.6
     - 15.8
   * - 2
     - 19.3
     - 19.9
     - 18.9
   * - 3
     - 20.8
     - 21.5
     - 20.4

Interpolated in log CRES for 4 dB steps, these give totals of 0.144, 0.247, 0.453, 0.906 and
2.12 pF. The same sweep on the whole transistor circuit is not built yet and stands in
``signoff/pending``. The gain bench on the whole circuit shows that the two lowest settings lose
far more than the sweep predicts at every corner (see *Low gain settings collapse*), so the sizes
are expected to change.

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
     - two anti-parallel halves, 0.32 pF in all
     - lowest gain setting
   * - CS1A/B to CS4A/B
     - 0.096, 0.175, 0.40 and 1.13 pF per segment
     - near-equal steps in dB, from the sweep below
   * - MS1T to MS4T, MS1B to MS4B
     - 1 to 8 um pmos, 0.5 to 4 um nmos
     - rail-side segment switches, scaled with the segment
   * - MT, MI
     - minimum
     - tie-offs of a disabled segment to the rails, and the local enable inverters

Gain against reservoir size
---------------------------

``make cres-sweep`` runs ``runs/cres_sweep.sp`` at each corner. It is the whole circuit with every
segment switched off and an extra cap_cmim between the reservoir nodes, so the reservoir is the
base plus that capacitor. Each point starts from the operating point and holds the differential
input at +10 mV for four cycles and at -10 mV for four more, and the gain is read from the last
two samples of each level. The table was recorded with the earlier 0.144 pF base, so its first
column gives the whole reservoir (schematic).

.. list-table::
   :header-rows: 1

   * - Reservoir (pF)
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 0.144
     - -30.8
     - -25.8
     - -20.8
   * - 0.244
     - -8.2
     - -4.8
     - -3.8
   * - 0.344
     - -0.6
     - 2.7
     - 3.1
   * - 0.494
     - 5.1
     - 8.1
     - 8.2
   * - 0.694
     - 9.0
     - 11.7
     - 11.7
   * - 0.944
     - 11.7
     - 14.2
     - 14.2
   * - 1.344
     - 14.3
     - 16.3
     - 16.6
   * - 1.944
     - 16.5
     - 18.1
     - 18.6

Below about 0.3 pF the gain collapses, because the inverter source nodes float during reset and
take a large share of a small reservoir's charge when S2 closes. The settings were chosen by
interpolating these curves in log CRES for steps of 4 to 5 dB at every corner, which gives
totals of 0.32, 0.42, 0.59, 0.99 and 2.12 pF. The gain bench on the resized circuit gives the
following figures (schematic, the gain bench run once at each corner outside sign-off).

.. list-table::
   :header-rows: 1

   * - Setting
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 0
     - -0.11
     - 1.38
     - 1.82
   * - 1
     - 4.93
     - 6.28
     - 5.95
   * - 2
     - 9.29
     - 11.09
     - 10.18
   * - 3
     - 13.78
     - 15.60
     - 14.66
   * - 4
     - 18.19
     - 19.54
     - 19.06

The steps lie between 3.9 and 5.0 dB at every corner. Each sweep run takes about 6 minutes of
CPU time, and each gain run about 4.

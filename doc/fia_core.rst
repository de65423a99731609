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
     - two anti-parallel halves, 0.242 pF in all
     - lowest gain setting
   * - CS1A/B to CS4A/B
     - 0.114, 0.209, 0.435 and 1.12 pF per segment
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
two samples of each level. Because the base sets the smallest reservoir that the sweep reaches,
the table below was recorded on a copy of the circuit whose base was cut to 0.1 pF, with the
source-node precharge in place. The first column gives the whole reservoir (schematic).

.. list-table::
   :header-rows: 1

   * - Reservoir (pF)
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 0.10
     - -7.0
     - -3.3
     - -6.1
   * - 0.15
     - -3.0
     - -0.3
     - -1.8
   * - 0.20
     - 0.2
     - 2.3
     - 1.6
   * - 0.25
     - 2.7
     - 4.6
     - 4.1
   * - 0.32
     - 5.3
     - 7.2
     - 6.7
   * - 0.40
     - 7.5
     - 9.5
     - 8.8
   * - 0.50
     - 9.4
     - 11.5
     - 10.7
   * - 0.65
     - 11.5
     - 13.6
     - 12.7
   * - 0.85
     - 13.3
     - 15.4
     - 14.5
   * - 1.10
     - 14.9
     - 16.9
     - 16.1
   * - 1.50
     - 16.7
     - 18.4
     - 17.8
   * - 2.10
     - 18.3
     - 19.8
     - 19.3

The settings were chosen
by interpolating the tt curve for 4 dB steps below an unchanged maximum, which gives totals of
0.242, 0.356, 0.565, 1.0 and 2.12 pF. Below about 0.2 pF the gain falls steeply, at about 50 dB
per pF near the lowest setting, so the lowest setting is the one most sensitive to wiring on the
reservoir nodes. The gain bench on the resized circuit gives the following figures (schematic,
the gain bench run once at each corner outside sign-off).

.. list-table::
   :header-rows: 1

   * - Setting
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 0
     - 2.48
     - 5.52
     - 3.92
   * - 1
     - 6.58
     - 9.54
     - 8.02
   * - 2
     - 10.62
     - 13.51
     - 11.98
   * - 3
     - 14.51
     - 17.03
     - 15.77
   * - 4
     - 18.27
     - 20.04
     - 19.48

The steps lie between 3.0 and 4.1 dB at every corner. Each sweep point takes about 45 seconds of
CPU time, and each gain run about 5 minutes.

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
     - 8 fingers of 8 um / 0.3 um
     - 32 times the width of the 2 um pmos replica, so the start current is 32 times the replica
       current
   * - MNA, MNB
     - 8 fingers of 4 um / 0.3 um
     - 32 times the width of the 1 um nmos replica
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
     - 2.03
     - 5.95
     - 3.98
   * - 1
     - 6.50
     - 9.77
     - 8.10
   * - 2
     - 10.64
     - 13.72
     - 12.04
   * - 3
     - 14.56
     - 17.23
     - 15.84
   * - 4
     - 18.33
     - 20.25
     - 19.55

The steps lie between 3.0 and 4.5 dB at every corner. Each sweep point takes about 45 seconds of
CPU time, and each gain run about 5 minutes.

Layout
------

``layout/fia_core.tcl`` draws the cell in Magic (``make layout``, which writes
``build/gds/fia_core.gds``, which is never committed). Every device is painted by the script,
with no generator or router. The capacitor sizes are named values at the top of the script.
``doc/fia_core_layout.png`` is generated. ``make layout-png`` renders it from the GDS with
KLayout (``scripts/layout_png.py``).

.. image:: fia_core_layout.png

The cell is 111 um by 83 um (9,170 um²). On the left, the pmos row of the two
inverters lies over the nmos row, with the rows' gate buses on their outer sides and outp and
outn on Metal2 between the rows. The input capacitors lie in a row above (CPA, CPB) and a row
below (CNA, CNB), each next to the gates that it drives. On the right, the CRES array: two
columns of capacitor halves with a strip of Metal4 tracks between them, and a row with the
segments' switches, tie-offs and enable inverters underneath.

The matching is arranged as follows.

- Inverters: each row has 20 fingers at a 0.68 um pitch, 8 um wide in the pmos row and 4 um in
  the nmos row: two dummies at each end, shorted to the row's source (srct, srcb) so that LVS
  drops them, then 8 units of two fingers around a shared drain, in the order A B B A A B B A, so
  that MPA and MPB (and MNA and MNB) share one centroid. The two rows use the same order, and each
  drain is one Metal1 strap through both rows. Magic extracts each finger as a device, 40 in
  the two rows, so the wide fingers keep the extracted netlist small for the whole-circuit
  benches.
- Input capacitors: each 1 pF capacitor is two parallel halves of 12 um by 27.74 um, the same area
  as the schematic's 25.8 um square. Each row holds A halves at its ends and B halves in the
  middle (CPA CPB CPB CPA above, CNA CNB CNB CNA below), so CPA and CPB share a centroid, as do
  CNA and CNB, and the two rows mirror each other. Each top plate (the gate) drops straight beside
  its row to its gate bus; the rows are narrower than the capacitors, so the A gate buses run on
  Metal1 past the row ends to the drops under CPA and CNA. The xp bottom plates (the ends) are
  joined by a Metal5 loop down the sides and along the bottom, the xn ones (the middle) by two
  Metal5 strips across the inverters, so xp carries more Metal5 than xn (41.5 fF of wiring against
  37.3 fF).
- CRES: every segment is its two anti-parallel halves. The left column holds, from the top, S4A
  S3A S2A S1A B1 and the right one B2 S1B S2B S3B S4B, point-symmetric about the array's centre,
  so the two halves of each segment, and therefore every gain setting, are centred on it. Each
  plate net has its own Metal4 track; left halves reach it by TopMetal1 and Metal5 tabs, right
  halves by a via stack at the column's edge and Metal3.

Results from the extracted layout (``signoff run signoff/fia_core.toml``: DRC with the kit's
KLayout deck, LVS with Magic and netgen, Magic's capacitance extraction, and the ``core`` bench
on the extracted netlist):

- DRC: no violation. LVS: 42 devices and 18 ports match (parallel fingers and halves merged,
  dummies dropped).
- Wiring capacitance: 316 fF in all. Each gate node carries 15 to 23 fF, of which about 4.6 fF
  couples gpa to gpb (and gna to gnb) through the adjacent gate buses. The A nodes carry about
  6 fF more than the B nodes: their buses lie next to the tap rows and run on to the drops. outp
  and outn carry 12 fF each.
- core_gain_max (at least 19 dB), extracted layout against the schematic's figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted layout (dB)
     - Schematic (dB)
   * - tt
     - 20.80
     - 20.90
   * - ss_cold
     - 21.90
     - 22.01
   * - ff_hot
     - 19.92
     - 20.02

The ``core`` bench starts in the reset phase and holds the source nodes at the rails from
10.5 to 12.4 ns of each cycle, as the precharge of the whole circuit does.

The planted fault ``tests/faults/cres_left_via4.patch`` leaves out the Via4 under the left
column's bottom-plate tabs, and the run's ``faults`` group shows LVS catching it.

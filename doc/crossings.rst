Corner crossings
================

The sign-off corners pair slow transistors with a low supply, cold and worst-case passives, and
fast transistors with a high supply, heat and best-case passives. The specification's ranges
allow other pairings, so each block's shortest bench was run once at five crossings with
``make crossings``. Every figure on this page comes from the schematic netlists of commit
8ebc3e3, run through ``scripts/run_deck.sh``, and is a single run without mismatch.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_lowv
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - ss_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs

Results
-------

.. list-table:: Whole circuit, gain bench (benches/gain.sp)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_lowv
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - gain at the maximum setting (dB)
     - at least 15
     - 19.83
     - 20.22
     - 21.81
     - 20.81
     - 20.78
   * - smallest step (dB)
     - at least 2.5
     - 2.89
     - 2.97
     - 3.71
     - 3.44
     - 3.26
   * - largest step (dB)
     - at most 6.5
     - 2.99
     - 3.04
     - 5.85
     - 3.96
     - 3.44
   * - memory of the previous sample (%)
     - at most 0.5
     - **1.29**
     - 0.19
     - 0.13
     - **0.61**
     - 0.22
   * - gate common-mode step (mV)
     - at most 10
     - **28.3**
     - **30.3**
     - **24.5**
     - 5.5
     - **32.9**
   * - power (uW)
     -
     - 166
     - 184
     - 226
     - 150
     - 242

.. list-table:: Blocks alone
   :header-rows: 1

   * - Bench
     - Figure
     - ss_hot
     - ff_lowv
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - ``benches/core.sp``
     - core gain at the maximum setting (dB), at least 19
     - 20.46
     - 19.54
     - 21.34
     - 21.08
     - 20.94
   * - ``benches/startup.sp``
     - start-up (us), at most 5
     - 0.26
     - 0.15
     - 0.13
     - 0.28
     - 0.12
   * - ``runs/phase_timing.sp``
     - every gap and width of the timing table met
     - yes
     - yes
     - yes
     - yes
     - yes
   * - ``runs/phase_timing.sp``
     - phi1 fall to phi2 rise (ns), at least 0.25
     - 0.91
     - 0.56
     - 0.37
     - 0.87
     - 0.41
   * - ``runs/ron_sweep.sp``
     - every switch within its required on-resistance
     - yes
     - yes
     - yes
     - yes
     - yes

The phase generator, the switches, the gate bias and the core alone work at every crossing. The
tightest switch is S2 at ss_bcs (211 ohm against 250 ohm) and the input track switch at ss_bcs
(405 ohm against 500 ohm).

At ss_bcs ngspice reported a singular matrix at an internal node of the vcm divider while it
looked for the operating point of the start from zero current, and ``scripts/run_deck.sh``
therefore marked the run failed. The run went on to its end and the reference started in
0.28 us. The start-up rows at the sign-off corners are unaffected.

What the crossings add
----------------------

The gain rows hold at every crossing. The two rows that already stand open at the sign-off
corners are also missed here, with the same causes:

- Sample memory is missed at both slow crossings, most at ss_hot (1.29%). Its cause is described
  in the note *The input plates carry the previous sample*, and the case is kept in that note.
- The gate common-mode step is missed at every crossing but ss_bcs, like tt and ff_hot. It stays
  under the pending row ``gate_step``.

No new failure appeared, so no new row was added.

Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan, and who reported faults with a failing case. The table keeps each finding, its severity, the
fix taken into the design and the run or test that covers it in this project. A run marked
"not built" does not exist yet, and the finding stays open until it does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Run or test that covers it
   * - 1
     - Mid-rail transmission gates barely conduct at ss_cold (1.08 V, -40 C): a 0.54 V node
       leaves about 0.54 V of drive against a threshold of 0.52 to 0.55 V, so the gate step
       arrives late and gain at ss_cold falls.
     - serious
     - Every mid-rail switch is sized from an on-resistance sweep at ss_cold. A plain gate would
       need about 120 um per half there, so every mid-rail switch (input track, input short,
       output reset, gate reset) is a bootstrapped ``boot_switch`` whose gate drive does not
       depend on the node. The detector's sense node is reset to vss instead, by a plain nmos.
     - ``make ron-sweep`` (``runs/ron_sweep.sp`` at ss_cold, tt and ff_hot), recorded in
       *On-resistance sweep*; the gain bench at ss_cold.
   * - 2
     - The steering pair in ``gate_bias`` has no tail headroom at vcm at ss_cold, both replicas
       starve and maximum gain collapses.
     - fatal
     - The replicas get a fixed share of the reference current, and only a part is steered by
       a pmos pair that compares vctl with a divider tap near 0.3 V.
     - ``make gate-bias-op`` (``runs/gate_bias_op.sp``), printing the tail Vds and both replica
       currents with vctl at balance and 50 mV either side, recorded in *Gate bias*; the startup
       bench at ss_cold.
   * - 3
     - The common-mode loop had almost no authority and no integrator, so its rows would pass
       even with the steering sign inverted.
     - serious
     - The detector measures the change of the output common mode over amplification, a
       pulsed transconductor integrates it onto the loop filter, and the loop rows are stated
       on the reservoir midpoint.
     - ``make authority`` (``runs/authority.sp``, one-cycle drift against vctl at each corner);
       the cmloop bench. The planted fault that inverts the steering sign is not built yet and
       is listed in ``signoff/pending``.
   * - 4
     - CI time did not close with one transient per gain setting and per psrr part.
     - serious
     - One transient per psrr sample and all five gain settings in one transient.
     - CPU time of each bench, recorded in the README's run table from ``signoff run``.
   * - 5
     - The noise bench had no operating point during amplification.
     - serious
     - Node voltages from the transient held at several instants, .noise at each.
     - Not built: the noise bench is listed in ``signoff/pending``.
   * - 6
     - The start-up row could pass a reference that never starts.
     - serious
     - Timing against the current of the started reference, a start from the zero-current
       state, and a failed run where the current ends below 90%.
     - startup bench (``benches/startup.sp``). The planted fault that removes the start-up
       device is not built yet and is listed in ``signoff/pending``.
   * - 7
     - The gain code could change before phi1 rose.
     - minor
     - The gain register is clocked by phi1, which ``phase_gen`` brings out as a port.
     - Not built: the gain-control logic and its mode-change transient are listed in
       ``signoff/pending``.
   * - 8
     - A clock pause lets vctl drift.
     - minor
     - State the restart time in the datasheet, from a function-bench variant with a 1 ms
       pause at ff_hot.
     - Not built: listed in ``signoff/pending``.

Review of the first whole circuit
---------------------------------

The findings below come from reading the first whole circuit with its inner nodes saved, and from
a review of the changes to the plan that it led to. They continue the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Run or test that covers it
   * - 9
     - All four gates step 52 to 75 mV down when phi1 falls, and the outputs 45 to 68 mV below
       vcm, so the loop is railed.
     - fatal
     - Partly fixed. ``boot_switch`` recharges its capacitor only after a delayed enb, which
       takes the gate step at tt from -79 to -70 mV (nmos gates, cycle 10 from the operating
       point), and the balanced S2 pair of finding 22 takes it to about -45 mV. A few millivolts
       needs the channel charge of the last switches dealt with, see *Gates step down when phi1
       falls*.
     - Inner-node reading of a copy of the function bench, recorded in that note. The project's
       row for the gate step is not built yet and is listed in ``signoff/pending``.
   * - 10
     - vbn settles slowly after power-up at ss_cold.
     - serious
     - Not investigated yet.
     - Not built: listed in ``signoff/pending``.
   * - 11
     - The function bench at ss_cold reads a start-up transient.
     - serious
     - Not fixed yet. The ready time is not printed.
     - Not built: listed in ``signoff/pending``.
   * - 12
     - Gain steps of 9.2 to 4.9 dB, because the source nodes float and share charge with the
       smallest reservoirs.
     - serious
     - The reservoir is resized from the whole-circuit sweep (base 0.32 pF), which gives steps of
       3.9 to 5.0 dB at every corner. The source-node precharge is not built yet.
     - Gain bench; ``make cres-sweep`` (``runs/cres_sweep.sp``), recorded in *FIA core*.
   * - 13
     - The psrr and se_psrr operating points converge only through the transient fallback.
     - minor
     - Partly fixed. Every bench but function and startup sets the phase generator's nodeset,
       and most runs converge by gmin stepping. Five of the eight psrr samples at tt and both
       se_psrr runs still fall back to the transient operating point.
     - The run logs of ``signoff run``; listed in ``signoff/pending``.
   * - 14
     - 2.8 CPU-seconds per cycle and 237 CPU-minutes for the sign-off.
     - serious
     - Gain from held input levels instead of a tone, one period of ripple, shorter records.
     - CPU time of each bench in the README.
   * - 15 to 18
     - Track request, bootstrap refresh in idle cycles, input common-mode steps and the source-node
       droop after idle cycles.
     - fatal to serious
     - Not built yet: the circuit has no track request and no push-pull bias drive.
     - Listed in ``signoff/pending``.
   * - 19
     - The CPU budget did not close.
     - serious
     - As 14.
     - CPU table in the README.
   * - 20
     - Ready time depends on the sample rate and the ramp.
     - minor
     - Not built yet, as 11.
     - Listed in ``signoff/pending``.
   * - 21
     - The first sample after a 30 mV step is 33% short at ss_cold, because the bench's SAR
       return gates leave the previous sample on its capacitors.
     - serious
     - Not fixed yet.
     - Listed in ``signoff/pending``.
   * - 22
     - Found in this project. The loop sensed the output common mode at the end of
       amplification, which sat 41 to 58 mV below vcm from switch charge, while 200 mV of vctl
       moved it by only 3 to 4 mV and the reservoir midpoint by 10 to 18 mV.
     - fatal
     - Partly fixed. A balanced S2 pair, the whole reference current as steered tail and an
       always-on integrator let the loop settle inside its range at every corner. It settles where
       the output common mode equals vcm, which leaves the midpoint 35 to 67 mV below vdd/2, and
       it cannot start the midpoint 100 mV from vdd/2. See *Common-mode loop without range*.
     - ``make authority`` (``runs/authority.sp``), recorded in *Common-mode loop*; the cmloop
       bench.

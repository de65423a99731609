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

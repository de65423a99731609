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
       the cmloop bench, and the planted fault that inverts the steering sign
       (``tests/faults/steering_sign_inverted.patch``), which fails row ``cm_loop_residual``.
   * - 4
     - CI time did not close with one transient per gain setting and per psrr part.
     - serious
     - One transient per psrr sample and all five gain settings in one transient.
     - CPU time of each bench, recorded in the README's run table from ``signoff run``.
   * - 5
     - The noise bench had no operating point during amplification.
     - serious
     - Node voltages from the transient held at several instants, .noise at each.
     - The noise bench (``benches/noise.py``), row ``noise_in``, recorded in *Noise estimate*.
   * - 6
     - The start-up row could pass a reference that never starts.
     - serious
     - Timing against the current of the started reference, a start from the zero-current
       state, and a failed run where the current ends below 90%.
     - startup bench (``benches/startup.sp``), and the planted fault that removes the start-up
       device (``tests/faults/startup_device_removed.patch``), which fails row ``bias_startup``.
   * - 7
     - The gain code could change before phi1 rose.
     - minor
     - The gain register is clocked by phi1, which ``phase_gen`` brings out as a port.
     - The gain-control testbench changes the inputs away from the rise of phi1 and checks
       every output after every rise. ``make mode-change`` (``runs/mode_change.sp``, schematic,
       commit dab13db) runs the whole circuit with the register co-simulated at every corner and
       changes the code and trk_req in phi2, 0.2 and 0.05 ns before the rise of phi1, 0.2 ns
       after it and in mid phi1. No sample of 65 is corrupted at any corner, and every change
       takes effect at the first rise after it. Recorded in *Mode change*.
   * - 8
     - A clock pause lets vctl drift.
     - minor
     - State the restart time in the datasheet, from a function-bench variant with a 1 ms
       pause at ff_hot.
     - ``make clock-pause`` (``runs/clock_pause.sp`` at ff_hot, schematic, commit dab13db): vctl
       rises 49.6 mV in the pause, and the samples are back within 1% of the tone and 2 mV of
       output common mode 11 cycles (0.275 us) after the restart. Recorded in *Clock pause*.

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
     - Partly fixed. ``boot_switch`` recharges its capacitor only after a delayed enb, the S2
       pair is balanced, and a 7.5 um dummy on each input plate takes back the track switch's
       charge, which leaves about 1 to 3 mV from the switches. The step read at the start of
       phi2 is still 21 to 33 mV in sign-off, because the outputs droop under the precharge once
       their reset opens and pull the floating gates with them. A copy that held the output reset until phi2
       gave 21 mV at tt and was not kept. See *Gates step down when phi1 falls*.
     - The gain bench prints ``gate_step_mv`` (row ``gate_step``, at most 10 mV), listed in
       ``signoff/pending``.
   * - 10
     - vbn settles slowly after power-up at ss_cold.
     - serious
     - Two causes were found in ``gate_bias`` alone after a 1 us ramp at ss_cold. vbp started at
       vdd and was pulled down only by the 0.9 uA sink into its decoupling, and the steering tap
       followed the slow vcm filter. vbn and vbp now have the push-pull drive of 17, and a
       divider of 2 x 20 kohm precharges vcm until a delayed copy of the reference fires.
     - The startup bench prints the settling of vbn, vbp and vcm after the 1 us ramp, and the
       function bench its ready time (11).
   * - 11
     - The function bench at ss_cold reads a start-up transient.
     - serious
     - The function bench ramps the supply in 1 us and prints the ready time: the bias nodes
       within 1 mV of their final values, then 30 amplifications. It refuses a record that starts
       before the amplifier is ready.
     - The function bench at every corner (``ready_us``).
   * - 12
     - Gain steps of 9.2 to 4.9 dB, because the source nodes float and share charge with the
       smallest reservoirs.
     - serious
     - The source nodes are precharged to the rails in every cycle that amplifies, and the
       reservoir is resized from a whole-circuit sweep with the precharge in place (totals 0.242,
       0.356, 0.565, 1.0 and 2.12 pF), for steps of 3.0 to 4.1 dB at every corner.
     - Gain bench; ``make cres-sweep`` (``runs/cres_sweep.sp``), recorded in *FIA core*.
   * - 13
     - The psrr and se_psrr operating points converge only through the transient fallback.
     - minor
     - Every bench but function and startup sets the phase generator's nodeset. In the
       clean-clone run of commit d4b6299 every psrr, psrr10, gain, track and cmloop run converged
       by gmin stepping and the se_psrr run by source stepping, none fell back to the transient
       operating point, and signoff printed no note on it. The function bench starts with uic.
     - The run logs of ``signoff run``.
   * - 14
     - 2.8 CPU-seconds per cycle and 237 CPU-minutes for the sign-off.
     - serious
     - Gain from held input levels instead of a tone, one period of ripple, shorter records.
     - CPU time of each bench in the README.
   * - 15
     - A SAR that converts for ten cycles leaves the outputs without their load in those cycles,
       so signal and common-mode drift grow several times and the loop can diverge.
     - fatal
     - The input trk, registered at the rise of phi1, gates phi2 and smp in ``phase_gen``. phi1
       and phi1e run every cycle. The detector's output branch reaches vctl only in an amplified
       phi2 (see 23), so the loop updates once per amplification.
     - The track bench at every corner: trk high 5, low 10, high 1, low 10, high 5, low 40 and
       high 5 cycles, with phi2 and smp counted against trk (row ``track_phases``).
   * - 16
     - Bootstrap capacitors that are refreshed only in amplified cycles would droop during idle
       runs.
     - serious
     - phi1 and phi1e keep running, so every bootstrap capacitor is refreshed every cycle.
     - The track bench (row ``track_idle_gain``).
   * - 17
     - A rail-to-rail input common-mode step between two samples takes charge from vbn and vbp
       that the replicas need microseconds to replace.
     - fatal
     - vbn and vbp are driven by a push-pull stage from unloaded replicas, 5 to 8 uA of quiescent
       current per node. After a rail-to-rail step both are back within 1 mV after at most 6 idle
       cycles, and no step of 10 mV or more settles within its own phi1e. On the whole circuit
       a rail-to-rail step between two samples leaves the next sample up to 23% off at ss_cold,
       and after six idle cycles still 2.1% off, so the idle count for such a step is not found
       yet.
     - ``make bias-cm-step`` (``runs/bias_cm_step.sp``) and ``make input-cm-step``
       (``runs/input_cm_step.sp``), recorded in *Gate bias*.
   * - 18
     - The source nodes droop further with every idle cycle, so the first sample after an idle
       run would depend on its length.
     - serious
     - The source-node precharge of 12 runs from the clock rise until phi2 starts. It ends at
       phi2, not while phi1e is still high as the plan asked, because the source nodes droop at
       about 0.4 V/ns once released and the phase generator has no earlier edge to end on. The
       gates see about 1 mV from it.
     - The track bench (row ``track_idle_gain``, at most 0.5 dB), and ``make track-idle-gain``
       (``runs/track_idle_gain.sp``, recorded in *Track request*): at ss_cold every setting
       amplified once in 11 or once in 101 cycles stays within 0.08 dB of its gain with trk high
       (schematic).
   * - 19
     - The CPU budget did not close.
     - serious
     - As 14.
     - CPU table in the README.
   * - 20
     - Ready time depends on the sample rate and the ramp.
     - minor
     - As 11. The ready time is read with trk high and a 1 us ramp.
     - The function bench (``ready_us``).
   * - 21
     - The first sample after a 30 mV step is 33% short at ss_cold, because the bench's SAR
       return gates leave the previous sample on its capacitors.
     - serious
     - Every switch of the bench's SAR network is a ``boot_switch``, which returns the capacitors
       to within 0.001% at ss_cold. The worst psrr sample at ss_cold rose from 40.0 to 42.3 dB
       on the circuit before the track request. The gain bench now holds a 30 mV step and prints
       the memory of the previous sample, which is still 1.2 to 1.9% (see *SAR network keeps
       the previous sample at ss_cold*).
     - The gain bench (row ``sample_memory``, at most 0.5%), listed in ``signoff/pending``.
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

Review of the track request and precharge
-----------------------------------------

The way the track request, the precharge and the detector's update were built was reviewed once
more, by a reviewer who had only the requirements and the changed plan, before it was committed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Run or test that covers it
   * - 23
     - The first cut switched the detector's tail on in phi2 only. The common source then jumped
       at every turn-on and kicked the floating hold node by 28 to 65 mV through the pair's gate
       capacitance, while the other gate sat at vss. vctl ran to 0.47 to 0.49 V, beyond its
       steering range.
     - fatal
     - The tail is always on. The output branch (the second pmos and the mirror's output) is
       steered onto vctl in an amplified phi2 and folded onto the mirror diode otherwise, by four
       minimum nmos switches, so the pair never sees a step.
     - The track bench saves vctl. At tt it held 0.4460 V across a 10-cycle idle run and 0.4456 V
       across a 40-cycle one (schematic).
   * - 24
     - With the tail off, the common source decayed in idle cycles, the pair conducted backwards
       and the mirror drained vctl, by 265 mV over 40 idle cycles at ff_hot.
     - serious
     - Fixed with 23.
     - The track bench at every corner.
   * - 25
     - Integrating only in phi2 gives 0.42 of the correction per amplification, and nothing sets
       vctl after reset.
     - serious
     - The tail is 2.5 times larger (five replica units, about 9 uA at tt). vctl is not reset:
       godfia has no reset input, and vctl starts from the operating point or from power-up.
     - The cmloop and track benches.
   * - 26
     - The reservoir sweep was run while the loop was stuck, so the new sizes are unproven.
     - serious
     - The gains were read again with the fixed detector, at every corner.
     - Gain bench at every corner.

Cases from a second review of the plan
--------------------------------------

A second review of the plan worked four cases by hand. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Run or test that covers it
   * - 27
     - A SAR that converts for ten cycles leaves the outputs unloaded, so gain and loop gain grow
       about 7.7 times and the loop can diverge.
     - fatal
     - The track request of 15 and 16.
     - The track bench at every corner.
   * - 28
     - The function bench's SNDR holds no noise, while the noise budget alone allows only 35 dB
       against the 40 dB row.
     - serious
     - The README states that the function figure is a transient without device noise. The SNDR
       with noise comes from the model, which adds the noise estimate.
     - The noise bench gives the noise estimate (*Noise estimate*). The model gives 37.4 dB with
       that noise for the function bench's 10 mV tone at tt, short of 40 dB, and the datasheet
       states it (*godfia datasheet*, Electrical characteristics).
   * - 29
     - Memory of the previous sample is invisible when every bench holds its input for several
       cycles.
     - serious
     - The gain bench holds a 30 mV step and prints the memory of the previous sample (21).
     - Row ``sample_memory``, listed in ``signoff/pending`` at 0.82, 1.55 and 0.11%.
   * - 30
     - A change of input common mode knocks out the gate bias for tens of samples.
     - fatal
     - The push-pull drive of 17.
     - ``make bias-cm-step``. The whole-circuit step run is listed in ``signoff/pending``.

Review of the loop change
-------------------------

The change to the common-mode loop (the steering range, the sense release at phi1e, the larger
loop filter, the cmloop bench's hold and the steering-sign fault) was reviewed before it was
committed, by a reviewer who had only the requirements and the changed plan and worked cases by
hand. Each case was then checked against whole-circuit runs on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Run or test that covers it
   * - 31
     - With the sense released at phi1e the loop must cancel the output reset's step by drift
       during amplification. Taking the plan's drift of 0.03 to 0.05 of the midpoint offset, that
       needs the midpoint more than vdd/2 off, so the loop would pin.
     - fatal
     - Does not hold in the circuit. The output common mode moves far more with the steering
       than the plan's figure: from vctl 0 to 0.27 V at tt it went from +68 to -5 mV while the
       midpoint went from -132 to -8 mV. The loop settles inside its range with vctl at 0.198,
       0.268 and 0.263 V and the output common mode 19.5, 0.8 and 0.05 mV from vcm (ss_cold, tt,
       ff_hot).
     - cmloop bench (row ``cm_loop_residual``); function bench (row ``output_cm_error``).
   * - 32
     - A 300 fF loop filter leaves little room below 25% overshoot, and a second slow pole makes
       the overshoot hard to bound.
     - serious
     - Fixed. With 300 fF the overshoot was 11.8, 17.9 and 23.8% (tt, ss_cold, ff_hot). The filter
       is 600 fF, for 8.1, 8.8 and 11.4%, and the midpoint still settles in 9 to 11 cycles.
     - cmloop bench (rows ``cm_loop_settle`` and ``cm_loop_overshoot``).
   * - 33
     - vctl starts at 0 V after power-up, where one replica gets only Iref/96 (about 11 nA at
       ss_cold), so the bias could settle far beyond the ready time.
     - serious
     - Not seen. The function bench gives ready times of 2.25, 3.60 and 3.60 us (tt, ss_cold,
       ff_hot) after the 1 us ramp, against 2.98, 4.05 and 3.70 us before the change, because
       the loop leaves the starved end within a few amplifications.
     - Function bench (``ready_us``).
   * - 34
     - The balance current rises from 0.58 to 1.52 Iref and spends the power margin. Shares of
       about Iref/200 with a tail of 1.15 Iref would keep the balance point.
     - serious
     - Kept as it is. The power row is at tt (166 uW against 300 uW). Copies that kept the replica
       density at balance reached only 96 and 87 mV at ss_cold, because the strong side of the
       steering can never exceed twice the balance current. The gain steps were read again at
       every corner: 3.3 to 4.0 dB at tt, 3.5 to 4.0 dB at ss_cold and 3.1 to 3.6 dB at ff_hot.
     - Gain bench (rows ``power``, ``gain_step_min`` and ``gain_step_max``).
   * - 35
     - The bench switch on vctl can wind up the integrator during the hold, the start at ff_hot
       is only 9 mV beyond 100 mV, and a loop that rings could be counted short.
     - minor
     - The only node that integrates is vctl itself, which the bench holds, and the two hold
       nodes are written again in every cycle, so nothing winds up during the hold. The count runs to the last amplification
       outside 5 mV, not the first inside. A start short of 100 mV gives no settling figures, so
       both loop rows fail.
     - Tests of ``benches/sampled.py``: ``test_cmloop_counts_from_the_last_cycle_100_mv_off``,
       ``test_cmloop_small_start_gives_no_settling_figures``.

Review of the drawn core
------------------------

The landed design with its extracted core was read again with a clean-clone run and with the
function bench at ss_cold re-run with its inner nodes saved. Rows 36 to 38 are the three
findings of that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Run or test that covers it
   * - 36
     - The clean-clone run took 311 CPU-minutes. A machine with two cores would need about 155
       minutes, more than the 120 minutes in which a run must finish.
     - fatal for landing
     - Open. ``.ci/run`` prints its CPU time. Shorter records (psrr 57 cycles with the ripple
       first, psrr10 37, track 84) were built on a fuller defined start and taken back with it
       (see *Operating point of the whole circuit*). reltol 3e-4 on psrr failed its paired
       check (see the README). The budget of 150 CPU-minutes is not met on this machine.
     - ``.ci/run`` (its last line); the CPU table in the README.
   * - 37
     - Single-ended rejection 18.96 dB against 20 dB. vcm passes 0.12 of a 1 MHz ripple
       through its 253 kHz filter, and a larger divider would raise the switch-charge sag.
     - serious
     - A vcm buffer on the filtered, unloaded divider (reviewed below, rows 39 to 41) gave
       27.96 dB in a copy of the se_psrr deck, but the whole circuit's operating point then
       failed for mismatch samples, so it is not in the design. A second filter pole instead,
       40 pF on the upper divider node with its own precharge pair, leaves vcm 0.031 of a 1 MHz
       ripple (computed at nominal values) and gave 21.42 dB at tt; the ready time grew to
       6.10 us at ss_cold (clean-clone run on c260fb2) (see *Single-ended rejection short of the peer advantage*). Not
       reviewed by a fresh reviewer: it adds capacitance to the divider, which the plan's
       change for this finding names, and changes no block's function.
     - se_psrr at tt (row ``se_rejection_advantage``); function ready time at every corner.
   * - 38
     - The first sample after a 30 mV step is 1.13% off at ss_cold. Input-plate settling
       cannot carry a sample by itself, because phase 2 shorts the plates.
     - serious
     - Found in the step run: after phi2 falls the outputs run on without the SAR load, and
       they and the output and gate resets couple into the plates while they track, which
       the track path cannot settle at ss_cold. Three attempts did not meet the row without a
       larger gate step; the third, a phase-1 short of the inverter source nodes that stops
       the run-on, still left 0.93% (1.06% without it in the clean-clone run on c260fb2). See
       the note *The input plates carry the previous sample*.
     - Gain bench (row ``sample_memory``), pending.

Review of the vcm buffer
------------------------

The change of row 37 was reviewed before it was committed by one reviewer who had only the
requirements and the changed plan, and who rebuilt the buffer with its own finger counts and an
ideal reference. Its headroom, stability and ripple cases held: at ss_cold the tail keeps 0.30 V
and the input pair 0.38 V, the loop crosses unity near 0.45 MHz with about 94 degrees of phase
margin at every corner, and the tap carries at most 0.008 of the ripple.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Run or test that covers it
   * - 39
     - MOS capacitors on the divider node ``half`` leak about 74 nA each at 0.66 V and 85 C.
       Through 60 kohm that drifts twice the tap by 12 mV after the precharge ends, with a time
       constant of about 2 us, so at ff_hot vcm would settle after the function record starts.
     - serious
     - Fixed in the second attempt: ``half`` had 25 pF of cap_cmim instead, and MOS
       capacitors stayed on ``tap`` (0.33 V at most) and on the buffer-driven vcm. In the
       gate_bias power-up run out to 16 us, vcm was within 1 mV of its final value 3.36, 3.74
       and 3.40 us after the ramp started (tt, ss_cold, ff_hot). The buffer was later taken
       back for its operating point.
     - Function bench ready time at every corner.
   * - 40
     - With a loop gain of about 20 dB, the mirror balance and the switch load leave vcm 30 to
       50 mV from twice the tap in the reviewer's rebuild. If the loop's reference were the tap,
       its target and the output reset level would differ by that much.
     - minor
     - Does not hold for the loop: the detector compares the outputs with vcm itself, and the
       tap only biases the steering pair of an integrating loop. In the block's own netlist vcm
       sat +5, -8 and +15 mV from vdd/2 with 1 uA of load.
     - Function bench (row ``output_cm_error``); cmloop bench (row ``cm_loop_residual``).
   * - 41
     - The plan counted 10.5 uA for the buffer. The tail of 2 Iref, the mirror branch and the
       x4 output draw about 21 uA, so the block costs about 20 uW more, not 7 uW.
     - minor
     - Holds. In the se_psrr copy the amplifier drew 184 uA against 163 uA without the buffer,
       about 26 uW more, which the power row (300 uW at tt) would have carried.
     - Gain bench (row ``power``).

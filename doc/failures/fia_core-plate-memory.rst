The input plates carry the previous sample
==========================================

Symptom
  At ss_cold the first sample after a 30 mV input step is 1.13% off the settled one (row
  ``sample_memory``, at most 0.5%). tt gives 0.21% and ff_hot 0.09%. The crossings ss_hot and
  ss_bcs give 1.29% and 0.61%.

Cause
  A copy of the gain bench at ss_cold on the extracted core saved the outer plates, the four
  gates, the outputs, the SAR capacitors and the bias nodes, and they were read cycle by cycle
  across the step from +15 to -15 mV of setting 0 (cycles 17 to 20).

  - The plates leave every amplification shorted, within 0.01 mV of each other, so they carry
    nothing across phase 2 by themselves.
  - When phi2 falls, the SAR opens and the inverters go on conducting from the charge left on
    their source nodes into outputs that now carry only their own parasitics. The output
    difference grows from 34 to 92 mV within 0.8 ns, and through the inverters' gate-drain
    capacitance the gates move by about 4 mV. At the rise of phi1 the output reset takes the
    outputs back to vcm, and 80 to 190 ps later the gate reset takes the gates back to the bias.
    Each of these three steps is proportional to the previous sample and couples into the plates
    through the 2 pF of input capacitance on each plate.
  - The track switch and the 500 ohm source must take that charge back within phase 1. At ss_cold
    their time constant is about 3.4 ns, and 11 ns of tracking leave 0.27 mV of a -15 mV sample on
    the plates in the first cycle after the step (-14.72 against -14.99 mV). The input node
    behind the 500 ohm shows the same lag. The gate reset then starts that sample 0.18 mV off
    its settled value.

  The node that carries the previous sample is therefore the plate pair during tracking, fed by
  the output and gate resets, not the gate reset or the output reset alone.

Attempts
  1. Track switches of 10 um instead of 5 um, with dummies of 15 um. Memory fell to 0.83% at
     ss_cold and 0.12% at tt, but the gate common-mode step grew from 27.4 to 40.4 mV at tt and
     from 6.1 to 20.7 mV at ss_cold. Not kept, because the gate-step row must not get worse.
  2. The plate short driven by phi1b, so that the plates stay shorted until the track switches
     close. Memory rose to 1.54% at ss_cold, because the output and gate resets still land after
     the track switches close, and the short now closes before phi2, so the gain of the lowest
     setting rose by 3 dB and the smallest step fell to 2.56 dB at tt. Not kept.

  3. A short between the inverter source nodes (srct to srcb, a tg_switch of 2 um nmos and 2 um
     pmos) in phase 1, so that the inverters stop driving the outputs once the reservoir is cut
     off and the run-on after phi2 no longer grows with the sample. Driven by phi1e, memory
     fell from 1.06% to 0.95% at ss_cold and from 0.22% to 0.20% at tt, but the gate step at
     ss_cold rose from 5.9 to 13.5 mV. Driven by phi1, which rises earlier, memory was 0.93%
     at ss_cold and 0.22% at tt, the gate step at tt fell from 27.3 to 18.2 mV, and the gate
     step at ss_cold rose to 22.0 mV. Power at tt rose from 195.2 to 198.0 and 205.5 uW. Not
     kept: memory stays far above 0.5%, so the run-on is not the main carrier at ss_cold, and
     the gate-step row gets worse at ss_cold.

  The first two attempts were gain benches on copies of the decks at ss_cold and tt, extracted
  core. The third was a copy of the gain runs of the clean-clone run on c260fb2 (same corners,
  extracted core), each compared with that run's figures.

Fix
  Not fixed. The clean-clone run on c260fb2, after the second pole on the vcm divider, gives
  1.06% at ss_cold, 0.22% at tt and 0.09% at ff_hot. The row stays in ``signoff/pending`` with
  1.06% (ss_cold), the best figure of a
  design that keeps the gate step. The remedy that the runs point to is to reset the gates and
  the outputs while the plates are still shorted, so that the coupled charge goes into the
  short, and to close the track switches only afterwards. That changes the phase generator's
  order of edges and shortens tracking, so it needs its own review.

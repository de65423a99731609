Detector nulls the change, not the level
========================================

Symptom
  With the wider steering range in place, the cmloop bench started from either end of vctl
  (held at 0 V or at 0.7 V for six cycles) and settled at the same vctl, 0.40 V at tt and
  0.42 V at ss_cold. The output common mode on the SAR capacitors then sat 48 mV below vcm at tt
  and ss_cold and 34 mV below at ff_hot, and the function bench read an output common-mode error
  of 47.8 mV at tt (schematic). vcm sagged to 0.407 V at ss_cold, 133 mV below vdd/2, because the
  output resets returned that error to the high-impedance divider every cycle. A copy with the
  steering pair's gates swapped ended only 5 to 16 mV from vcm.

Cause
  The sense node was reset to vss in phi1 and released at the fall of phi1, the same edge at
  which the output reset switches open. Their turn-off charge steps both outputs below vcm at
  that moment, so the step reached the sense capacitors while the sense node was still held,
  and was never seen. The detector therefore nulled the change of output common mode during
  amplification, and the loop left the output at vcm less the reset step.

Attempts
  1. A divider tap at vdd/8 instead of vdd/4, to move the loop's operating point away from the
     top of the integrator's output range. The output common mode still ended 53 to 60 mV below
     vcm, and the midpoint started only 49 to 67 mV from vdd/2. Not kept.
  2. The sense reset driven by phi1e, which falls about 0.3 ns ahead of phi1. The sense node then
     floats while the outputs are still held at vcm, so their turn-off step is part of the sensed
     change. The output common mode ended 0.7 mV (tt), 21 mV (ss_cold) and 0.2 mV (ff_hot) from
     vcm, with 26% overshoot at tt on the 200 fF loop filter.
  3. As 2, with a 300 fF and then a 600 fF loop filter. With 600 fF the midpoint settles in 9,
     11 and 10 cycles with 8, 9 and 11% overshoot (tt, ss_cold, ff_hot).

Fix
  Attempt 3 is kept. The detector takes phi1e in place of the unused phi1b port. The 19 mV left at
  ss_cold is within the 30 mV of the row ``cm_loop_residual``, which the cmloop bench now prints.

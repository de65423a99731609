Common-mode loop without range
==============================

Symptom
  In the first circuit the loop-filter voltage vctl ended at the edge of the steering range of
  ``gate_bias`` at every corner (0.41 V at tt, 0.36 V at ss_cold, 0.37 V at ff_hot after ten
  cycles from the operating point), and the cmloop bench could not start the reservoir midpoint
  100 mV from vdd/2. From a loop-filter start of 0.2 V the midpoint started 34 mV from vdd/2 at
  tt, and the bench refused the record.

Cause
  The loop had about a hundredth of the range that it needed. ``make authority`` on the first
  circuit held vctl at the divider tap and 50 and 100 mV either side (schematic, six cycles from
  the operating point, read in the last one). Over those 200 mV the midpoint at the end of
  amplification moved by 16 mV at tt, 10 mV at ss_cold and 18 mV at ff_hot, and the output common
  mode at the end of amplification by only -3.5, -2.7 and -4.4 mV. The detector releases its
  sense node at the fall of phi1, while the outputs still sit at vcm, so it senses the output
  common mode at the end of amplification against vcm. That error was -41 to -45 mV at tt and -54
  to -58 mV at ff_hot, so the loop would have needed volts of vctl to null it.

  Copies of the circuit with ideal switches in place of one switch cell at a time (tt) showed
  where the error came from. With ideal ``tg_switch`` instances (S1 and S2) the output common
  mode at the end of amplification was -9 mV instead of -37 mV. With ideal ``boot_switch``
  instances the midpoint ended 2 mV from vdd/2 instead of 51 mV. The S2 pair was the largest
  single cause: its 76 um pmos half against a 28 um nmos half put unequal turn-on charge and
  junction capacitance on the two reservoir nodes, so the reservoir started each amplification
  with a common-mode kick.

  The first-cut integrator also added a step to vctl every cycle. Its tail was gated on in phi1
  only, and the mirror diode had to charge from zero at each turn-on while the output side
  already drove the loop filter.

Attempts
  1. The first-cut detector and integrator (gated tail, 10 fF hold, 100 fF loop filter), with the
     first-cut ``gate_bias`` steering (Iref/6 of tail against fixed shares of Iref/4). The loop
     sat at the edge of its steering range, and the midpoint started 34 mV from vdd/2 in the
     cmloop bench at tt.
  2. ``boot_switch`` recharges its bootstrap capacitor only after the gate is low. The gate step
     fell from -79 to -70 mV at tt and the midpoint from -65 to -51 mV (cycle 10 from the
     operating point), but vctl still ended at the edge of its range (0.40 V at tt).
  3. Three changes together, each kept: the S2 nmos half widened from 28 to 55 um, which brings
     the output common mode at the end of amplification to within about 10 mV of vcm at every
     corner (-37, -32 and -54 mV before, at tt, ss_cold and ff_hot); the whole reference current
     as steered tail with fixed shares of Iref/12, which moves (vbn + vbp)/2 by about 0.35 V/V near
     the tap; and an integrator whose tail is always on, reading a second 30 fF hold node that is
     loaded from the first in phi1, into a 200 fF loop filter. The loop now settles inside its
     range at every corner. In the cmloop bench, started from vctl at 0 V, the midpoint comes
     within 5 mV of its final value in 12, 24 and 11 cycles at tt, ss_cold and ff_hot, and ends
     50, 35 and 67 mV below vdd/2 with vctl at 0.271, 0.282 and 0.263 V (schematic). The
     midpoint starts only 62, 61 and 75 mV below vdd/2, so the bench still refuses the record.

  Trials on copies that were not kept: replica devices offset by about 70 mV to centre the
  midpoint (the loop moved it away again, because it nulls the output common mode), and the
  wider steering with the first-cut integrator alone (it settled only because the integrator's
  turn-on step happened to balance the output common-mode error, which grew to 58 mV at ff_hot).

  4. The cmloop bench holds vctl at 0 V through a bench switch for six cycles before it lets the
     loop go, so the replicas and vbn and vbp settle to the held vctl first. The midpoint then
     sat 70, 54 and 84 mV below vdd/2 at tt, ss_cold and ff_hot (schematic, with the push-pull
     bias drive), still short of 100 mV.
  5. Copies with smaller fixed shares and a larger tail, read after six held cycles at vctl =
     0 V (tt and ss_cold, schematic). Shares of Iref/24 with a tail of 1.5 Iref gave 96 and 75 mV,
     Iref/48 with 2 Iref gave 117 and 94 mV, and Iref/48 with 3 Iref gave 126 and 108 mV. Copies
     that kept the replica current density at balance by widening the replicas reached only 96
     and 87 mV at ss_cold, because the strong side of the steering can never exceed twice the
     balance current.

Fix
  Shares of Iref/96 and a tail of 3 Iref. Held at vctl = 0 V, the midpoint starts 132, 117 and
  109 mV below vdd/2, and with the detector change of *Detector nulls the change, not the level*
  the loop settles within 5 mV in 9 to 11 cycles. The replica current at balance rises from 0.58
  to 1.52 Iref, which makes the core stronger: supply power at maximum gain 166 uW at tt instead
  of 136 uW, and maximum gain 19.9 dB at tt and 18.7 dB at ss_cold instead of 19.0 and 16.3 dB
  (gain bench, schematic, before the detector change).

  On the extracted core the held start is 108.7, 96.6 and 87.6 mV (tt, ss_cold, ff_hot), so the
  loop rows are met at tt only and stay in ``signoff/pending``. The extracted core gives about
  20 mV less range than the schematic at ss_cold and ff_hot. The inner nodes of that difference
  have not been read yet.

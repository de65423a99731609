Detector tail switched per amplification
========================================

Symptom
  With the track request in place, the first cut of the detector switched its pair's tail on
  only in an amplified phi2, so that vctl would move once per amplification. In the track bench
  at tt vctl ran to 0.47 to 0.56 V within four cycles and stayed there, beyond the 0.2 to 0.4 V
  steering range of ``gate_bias``, while the gains still looked normal.

Cause
  With the tail off, the pair's common source fell to about 0.39 V. At each turn-on it jumped
  back by 135 to 200 mV and kicked the floating 30 fF hold node through the first pmos's gate
  capacitance, while the other gate sat at vss. Run alone with the outputs held, the detector
  showed a false input of 28 to 65 mV (ss_cold to ff_hot) at every update. During idle runs the
  common source decayed below vctl, the second pmos conducted backwards and the mirror drained
  vctl, by 265 mV over 40 idle cycles at ff_hot.

Fix
  The tail is always on. The output branch (the second pmos and the mirror's output device) is
  steered onto vctl by minimum nmos switches on phi2 and folded onto the mirror diode by two
  more on phi2b, so the pair never sees a step and vctl is not touched in idle cycles. The tail
  grew to five replica units (about 9 uA at tt), because the pair now integrates for phi2 only.
  In the track bench at tt vctl then held 0.4460 V across a 10-cycle idle run and 0.4456 V
  across a 40-cycle one, and the first samples after the idle runs were within 0.03 dB of the
  settled ones (schematic, a copy of the track bench run outside sign-off).

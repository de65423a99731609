Low gain settings collapse
==========================

Symptom
  The gain bench gave -10.3, -1.1, 6.3, 12.2 and 17.0 dB for the five settings at tt, and about
  the same at ss_cold and ff_hot, so the step between the two lowest settings is 9.2 to 9.5 dB
  against at most 6.5 dB. With plain transmission gates in place of the switches sized from the
  on-resistance sweep, the same bench gave steps of 3.5 to 4.0 dB at tt.

Cause
  Not yet confirmed. The inverter source nodes float in phi1 and share charge with the reservoir
  when S2 closes, and the S2 switches sized from the on-resistance sweep (76 um pmos, 28 um nmos)
  add junction capacitance at those nodes. Both weigh most on the smallest reservoir.

Fix
  Open. The next step is the gain-versus-CRES sweep on the whole circuit at ss_cold, then either a
  larger base capacitor or a precharge of the source nodes. The rows stay in ``signoff/pending``.

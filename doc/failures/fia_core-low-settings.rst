Low gain settings collapse
==========================

Symptom
  The gain bench gave -10.3, -1.1, 6.3, 12.2 and 17.0 dB for the five settings at tt, and about
  the same at ss_cold and ff_hot, so the step between the two lowest settings was 9.2 to 9.5 dB
  against at most 6.5 dB. With the balanced S2 pair and the wider bias steering the lowest setting
  fell further, to -24.6 dB at tt.

Cause
  The inverter source nodes float in phi1 and share charge with the reservoir when S2 closes. The
  S2 switches (76 um pmos, then 55 um nmos) add junction capacitance at those nodes. Below about
  0.3 pF the reservoir loses most of its charge to them, and the gain falls steeply: -30.8 dB at
  0.144 pF against -0.6 dB at 0.344 pF at tt in the whole-circuit sweep (*FIA core*, *Gain against
  reservoir size*). The segment sizes had come from a sweep of the inverters alone with ideal
  switches, which does not show this.

Fix
  The reservoir sizes now come from the whole-circuit sweep (``make cres-sweep``). The base is
  0.32 pF and the settings are 0.32, 0.42, 0.59, 0.99 and 2.12 pF. The gain bench gives steps of
  3.9 to 5.0 dB at every corner, with the maximum setting at 18.2 dB at tt. The source nodes still
  float, so the first sample after idle cycles can still differ, which the track-request runs must
  show.

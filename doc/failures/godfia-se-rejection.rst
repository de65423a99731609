Single-ended rejection short of the peer advantage
==================================================

Symptom
  The se_psrr bench at tt gave 17.4 and 18.6 dB of single-ended rejection at the two outputs,
  against 1.1 and 0.5 dB for the peer at equal current, so the advantage is 16.3 dB against at
  least 20 dB.

Cause
  vcm. The outputs are reset to vcm every cycle, and vcm followed vdd/2 through a filter whose
  corner was 253 kHz at tt, so it passed 0.12 of a 1 MHz ripple to both outputs. The extracted
  core then gave 18.96 dB, close to the 18.2 dB that this path alone predicts.

Attempts
  1. A vcm buffer on the divider: a current-mirror OTA with its pmos pair at vdd/4, a tail of
     2 Iref, gain 2 through a 240 kohm divider, 47 pF of nmos MOS capacitance on vcm, and the
     divider unloaded behind MOS capacitors on both of its inner nodes. In the block alone vcm
     carried 0.025 (tt) and 0.026 (ff_hot) of a 1 MHz ripple, and a copy of the se_psrr deck at tt on the
     extracted core gave an advantage of 26.75 dB. The change was reviewed before it was
     committed (design review, rows 39 to 41). The review showed that the MOS capacitors on the
     divider leak about 74 nA each at ff_hot and drift vcm for microseconds after power-up.
  2. The same buffer with 25 pF of cap_cmim on the divider's middle node and the MOS capacitors
     only on the low tap and on vcm. vcm carried 0.021 of the ripple at every corner, the
     se_psrr copy gave 27.96 dB with a peer current ratio of 1.015, and the function bench copies
     gave ready times of 2.95, 3.55 and 2.98 us (tt, ss_cold, ff_hot) against 2.98, 4.05 and
     3.70 us before. In the clean-clone sign-off, however, the whole circuit's operating point
     failed outright for six of eight psrr samples at ss_cold and for the gain, track and psrr10
     runs there, with ngspice reporting a singular matrix at the buffer's feedback node. Feedback
     resistors 1 um wide instead of 0.5 um, with node sets on the buffer, cured ss_cold but
     left one or two of the eight tt samples failing, depending on the node sets. The fuller
     start file of that run failed one tt sample without the buffer too. The buffer was
     therefore taken out again.

Fix
  Not fixed. The row stays in ``signoff/pending`` with 18.96 dB. The buffer meets the row with
  8 dB to spare, so the remaining work is an operating point that the whole circuit reaches at
  every mismatch sample with it, for example a DC path that sets vcm during the operating point
  and opens at the first clock edge.

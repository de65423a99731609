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

Fix
  vcm comes from a buffer whose input is the unloaded divider behind a two-node filter, with
  47 pF of MOS capacitance on vcm itself (see *Gate bias*, vcm buffer). vcm now carries 0.021 of
  a 1 MHz ripple at every corner (AC run of the block alone, schematic), and a copy of the
  se_psrr deck at tt on the extracted core gave an advantage of 27.96 dB, with a peer current
  ratio of 1.015.

Single-ended rejection short of the peer advantage
==================================================

Symptom
  The se_psrr bench at tt gave 17.4 and 18.6 dB of single-ended rejection at the two outputs,
  against 1.1 and 0.5 dB for the peer at equal current, so the advantage is 16.3 dB against at
  least 20 dB.

Cause
  Not yet confirmed. The outputs are reset to vcm every cycle, and vcm follows vdd/2 through a
  filter whose corner is 253 kHz at tt, so 1 MHz ripple is attenuated only about four times on
  vcm and reaches both outputs alike.

Fix
  Open. The next step is a lower vcm corner, then the same bench. The row stays in
  ``signoff/pending``.

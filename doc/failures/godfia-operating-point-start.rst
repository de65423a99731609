Operating point of the whole circuit
====================================

Symptom
  The benches that start from an operating point reach it through gmin stepping, and five tt
  psrr samples and both se_psrr runs only through ngspice's transient fallback. A start file
  that gave node sets to the whole phase-generator latch, the started reference and the bias
  nodes, and initial conditions to vctl and the two detector holds, did not remove the gmin
  stepping. With the vcm buffer of the single-ended attempts the operating point failed outright
  (timestep too small in the transient fallback) for six of eight psrr samples at ss_cold and
  for the gain, track and psrr10 runs at ss_cold. Without the buffer the same start file failed
  one of eight tt psrr samples, which the phase-generator node set alone reaches. In a paired
  run of the psrr deck at reltol 7e-5 (two samples at tt and ss_cold, phase-generator node set
  only) the operating point failed for ss_cold sample 1, which reaches it at reltol 1e-4.

Cause
  Not found. The failing runs report a singular matrix at nodes that see only capacitors or
  open switches at DC (the buffer's feedback node, the reservoir plates, smp, the top plate of a
  SAR bootstrap capacitor), and the outcome changes with the mismatch draw, with rshunt and with
  the width of a feedback resistor. Node sets only give Newton a first guess, so they do not
  make such a circuit's DC solution robust.

Fix
  Not fixed. The benches keep the phase-generator node set, and signoff reports the fallback
  runs as notes. Finding 13 stays open in ``signoff/pending``. A start from power-up, as the
  function bench makes, avoids the operating point but costs about 150 cycles per run.

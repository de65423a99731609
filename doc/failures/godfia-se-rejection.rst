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

  3. A second pole on the divider: 40 pF of cap_cmim (eight 5 pF plates) from the upper
     divider node ``div`` to vss, so that vcm carries 0.031 of a 1 MHz ripple at nominal
     resistance and capacitance instead of 0.128 (computed for the RC ladder). No buffer, so the
     operating point keeps its old form. ``div`` gets its own precharge pair, 10 kohm from a
     header and 30 kohm to a footer, which holds it at 3/4 of vdd while vcm is held at vdd/2, and
     C7 grows from 0.2 to 0.4 pF so that the precharge lasts past the end of a 1 us ramp at
     ff_hot (it ended at 0.59 us before, 1.03 us now).

     Two first cuts failed in copies of the function bench. The first made the precharge one
     chain of four 10 kohm resistors from ``top`` through ``div``, vcm and the tap to ``bot``; its
     inner resistors stayed across R3 and R4 after the precharge, and vcm settled 11 to 67 mV
     above vdd/2. The second hung the new pair on the existing precharge nodes ``top`` and
     ``bot``, which joined ``div`` and vcm through R6 and R7 once the switches opened, and vcm
     settled 89 to 118 mV above vdd/2. In both the tap, the steering reference, moved with it.
     The pair now has its own header and footer (MP29, MN29), so each precharge resistor hangs
     from one divider node only.

     Runs (``signoff sim``, extracted core, schematic gate_bias): se_psrr gave 21.42 dB at tt and
     23.04 dB at ff_hot, with a peer current ratio of 0.998 at tt. The function bench, run to cycle
     311, gave ready times of 3.78 us (tt) and 5.73 us (ss_cold) after the ramp, against 2.03 and 3.58 us before,
     because vcm now settles from the precharge with a time constant of about 1.2 us instead of
     0.6 us. Its record therefore moves from cycles 210 to 249 to cycles 310 to 349. Gain at
     tt, cmloop and two psrr samples at ss_cold were within the scatter of the runs before. With
     the second pole alone, the operating point of the gain and se_psrr runs at ss_cold failed
     (singular matrix at the tap); gate_bias now gives div, vcm, the tap and the two
     new precharge nodes node sets at their 1.2 V ratios. The clean-clone run on c260fb2 then
     gave 21.42 dB at tt and ready times of 3.78, 6.10 and 6.00 us (tt, ss_cold, ff_hot).

Fix
  The second pole (attempt 3) is in the design, and the row is met at tt with 1.42 dB to spare,
  short of the 3 dB margin that was aimed for. The vcm path is no longer the whole of the
  single-ended ripple: cutting vcm's ripple by four gave 2.5 dB, where the buffer of attempts 1
  and 2 gave 8 to 9 dB, so another path, not yet read, carries the rest.

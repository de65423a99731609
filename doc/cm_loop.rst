Common-mode loop
================

The common-mode detector (``cm_detector``) couples both outputs through 25 fF onto a sense node
that is held at vss until phi1e falls. The sense node therefore floats while the outputs are still
held at vcm, and the turn-off step of the output reset switches, which open at the fall of phi1,
is part of what it senses. A small nmos tracks the sense node onto a 30 fF hold node during phi2
and holds its value at the end of amplification. In phi1 a second nmos passes that value on to a
second 30 fF hold node, which a pmos pair compares with vss. The pair's tail (five pmos replica
units, about 9 uA at tt) is always on. Its output branch, the second pmos and the mirror's output
device, is steered onto the 600 fF loop filter only during an amplified phi2 and is folded onto
the mirror diode otherwise, so vctl moves once per amplification by an amount set by the previous
amplification's error, and holds through idle cycles. vctl steers a tail of 3 Iref in
``gate_bias`` between the nmos and pmos replicas. A rise of vctl raises vbn and vbp, so the nmos
devices get stronger and the pmos devices weaker.

The loop settles where the output common mode at the end of amplification equals vcm. The
reservoir midpoint is not controlled and ends 13 to 39 mV below vdd/2.

Settling
--------

The cmloop bench holds vctl at 0 V through a bench switch for six cycles, at maximum gain with
zero input, and releases it in the phi1 of cycle 6. It reads the midpoint at the end of every
amplification up to cycle 79. The settling count starts at the last amplification that is at
least 100 mV from vdd/2 and ends when the midpoint stays within 5 mV of its final value (the mean
of the last ten cycles). A loop that never gets there is given the record length, 74 cycles. The
bench also prints the output common mode on the SAR capacitors against vcm over the last ten
cycles (row ``cm_loop_residual``, at most 30 mV). The figures come from the cmloop bench at each
corner on the schematic, run outside sign-off with the committed netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - midpoint at release, from vdd/2 (mV)
     - -117.5
     - -132.1
     - -109.0
   * - cycles until within 5 mV of the final value
     - 11
     - 9
     - 10
   * - overshoot, in percent of 100 mV
     - 8.8
     - 8.1
     - 11.4
   * - final midpoint, from vdd/2 (mV)
     - -39.3
     - -13.3
     - -21.8
   * - output common mode against vcm, last ten cycles (mV)
     - 19.5
     - 0.8
     - 0.05
   * - final vctl (V)
     - 0.198
     - 0.268
     - 0.263

In the clean-clone sign-off run on the extracted core, held at 0 V the midpoint starts 108.7 mV
(tt), 96.6 mV (ss_cold) and 87.6 mV (ff_hot) from vdd/2. At tt the loop settles in 10 cycles with
11% overshoot; the other two corners give no settling figures, so both loop rows stay in
``signoff/pending``. The output common mode ends 4.0, 17.8 and 3.2 mV from vcm.

Why the extracted core starts closer to vdd/2
---------------------------------------------

The cmloop bench was run at ss_cold on both netlists of the core, in copies that also saved vbn,
vbp and the inverter source nodes (the other blocks as schematics in both). In the held cycles 3
to 6 the two runs have the same bias to within 0.1 mV: vbn 330 mV and vbp 508.7 mV, so the
steering reaches the replicas alike. The difference is in the reservoir. At the end of
amplification the top plate has fallen 171 mV on the schematic but 150 mV on the extracted core,
and the bottom plate ends at -65 mV against -44 mV. Both plates end 21 mV higher, so the midpoint
is 117.5 mV below vdd/2 on the schematic and 96.6 mV on the extracted core.

The extracted core draws each inverter as separate fingers with dummies, and the dummies carry
the shared source diffusion (27 um2 and 217 um of perimeter on the pmos source node, 14 um2 and
113 um on the nmos one), with 16 and 9 fF of wiring on those nodes and about 10 fF from each
reservoir plate to the rails. The floating reservoir moves its common mode only against such
capacitance to the rails, so the extra capacitance holds the midpoint nearer vdd/2 for the same
bias, and the loop's authority at the bottom of its range falls by about a sixth. This reading
comes from the saved nodes above. A run that adds only the source-node capacitance to the
schematic, which would confirm it, was not made.

With the steering pair's gates swapped (the planted fault ``steering_sign_inverted``) the loop
pins vctl near 0 V, and the output common mode ends 61 mV (tt) and 49 mV (ss_cold) from vcm.

Authority run
-------------

``make authority`` runs ``runs/authority.sp`` at each corner. The loop is opened at the loop
filter, which is held through 100 ohm at the divider tap (vdd/4) and at 50 and 100 mV either
side. Each run starts from the operating point at maximum gain with zero input, and the figures
are read in the sixth cycle. The output common mode is taken against vcm, the midpoint of the
reservoir against vdd/2, both at the end of amplification. Every figure comes from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - vctl (V)
     - vbn (V)
     - vbp (V)
     - Midpoint (mV)
     - Output common mode (mV)
   * - tt
     - 0.200 / 0.300 / 0.400
     - 0.304 / 0.347 / 0.373
     - 0.738 / 0.763 / 0.805
     - -64.7 / -37.2 / -10.7
     - -3.3 / -10.3 / -17.3
   * - ss_cold
     - 0.170 / 0.270 / 0.370
     - 0.381 / 0.426 / 0.448
     - 0.560 / 0.578 / 0.602
     - -61.2 / -37.4 / -19.7
     - +5.6 / -5.3 / -13.2
   * - ff_hot
     - 0.230 / 0.330 / 0.430
     - 0.235 / 0.276 / 0.305
     - 0.916 / 0.940 / 0.977
     - -71.8 / -46.4 / -20.8
     - -7.9 / -15.0 / -22.3

Over 200 mV of vctl the midpoint moves by 42 to 54 mV and the output common mode by 14 to 19 mV.
On the first circuit the same run gave 10 to 18 mV and 3 to 4 mV, with the output common mode 41
to 58 mV below vcm. Each run takes about 100 s of CPU time.

The table was recorded before the source-node precharge, the push-pull bias drive and the new
detector. With the precharge and the new detector, but the earlier bias drive, copies of the same
deck gave the following (schematic, outside sign-off). At tt the midpoint moved from -80 to -8 mV
as vctl went from 0.2 to 0.4 V, and the output common mode from +52 to -4 mV, so the authority
is about 1.7 times larger. Held at the bottom of the range (vctl 0 to 0.15 V), the midpoint
reached -148 mV at tt and -126 mV at ff_hot, but only -88 mV at ss_cold, where vbn stops
falling at 0.365 V. The loop can therefore start the midpoint 100 mV from vdd/2 at tt and
ff_hot but not at ss_cold, and the cmloop bench, which starts from vctl at 0 V with no hold
phase, still reads a first-cycle midpoint of only -51 mV at tt.

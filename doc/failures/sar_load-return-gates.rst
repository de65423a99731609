SAR network keeps the previous sample at ss_cold
=================================================

Symptom
  In the gain bench at ss_cold (schematic, ``signoff sim signoff/godfia.toml gain --corner
  ss_cold``) the first sample after each held-level step was 42 to 47% short of the settled
  sample, and the samples crept up over about eight cycles. At tt the same reading was 0.17 to
  3.1% and at ff_hot 0.01 to 0.12%. Read from the bench's own record of sarp and sarn, the
  differential voltage left on the SAR capacitors at the end of the return window (11.0 ns into
  the cycle) was 60 to 63% of the held sample at ss_cold, 0.10 to 0.12% at tt and below 1e-6 at
  ff_hot.

Cause
  The bench's SAR network returned its 500 fF capacitors to vcm through 4 um transmission gates,
  and tracked the outputs through 4 um and 8 um gates, all at mid-rail. At ss_cold both halves
  of such a gate have about 0.05 V of drive (see *Plain transmission gate at mid-rail*), so the
  5 ns return window left most of the old sample on the capacitors. When the SAR connected
  again, that charge was shared with the outputs. The residue also made the 500 fF load look
  smaller in steady state, so the ss_cold gains read through it were high.

Fix
  Every switch of ``sar_load`` is now a ``boot_switch`` (w = 2 um, track and return), as the
  switches of a SAR are. The bootstrap capacitors are charged from a supply inside ``sar_load``,
  so the rail current and the power figure stay the amplifier's. A 1 Gohm bleed to vcm starts
  the floating hold nodes at vcm in the operating point.

  The residue at the end of the return window is now 0.0008% at ss_cold and 0.00002% at tt
  (gain bench, schematic). The table gives the gain bench's figures at ss_cold before and after
  (schematic, the before run with the old 20 mV held step, the after run with the 30 mV step).

  ============== ========== ==========
  Figure         Before     After
  ============== ========== ==========
  gain0_db       1.38       -2.21
  gain4_db       19.54      16.34
  step_min_db    3.94       4.44
  step_max_db    4.90       4.80
  ============== ========== ==========

  The lower gains at ss_cold are the amplifier driving the whole 500 fF, which the residue had
  hidden. Note that each bootstrapped switch takes the charge of its bootstrap capacitor's bottom
  plate from the node it connects, and all of it is made up from vcm in the end. vcm therefore
  sits lower than before (585 against 601 mV at tt in cycle 30, read on the SAR capacitors at the
  end of the return), the common-mode loop and the gate bias settle elsewhere, and gain4_db at tt
  falls from 18.19 to 17.41 dB.

  Every figure read through the SAR network moves. The psrr bench at ss_cold (eight mismatch
  samples, schematic) gave psrr_diff_db of 40.0 to 65.4 dB before (worst sample 3) and 42.2 to
  57.9 dB after (worst sample 6), with gain_db falling from 18.0 to 20.1 dB to 15.4 to 17.2 dB.

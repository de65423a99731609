The SAR network opens after the output reset has started
========================================================

Symptom
  A copy of the bench SAR network with ideal bootstraps (one kit nmos per switch, its gate a
  controlled source at vdd above the hold node, following smp without delay) ran every bench
  about a fifth faster. In a paired psrr run (two mismatch samples at tt and at ss_cold,
  extracted core, 80-cycle record) it raised the held-level gain by 0.45 to 0.81 dB and moved
  psrr_diff_db by -2.2 to +2.1 dB, so it is not used.

Cause
  Read in a 12-cycle copy of the psrr deck at ss_cold (sample 1), with the gate, hold node and
  output of the SAR's track switch on outp saved at 50 ps. The drawn bootstrapped switch holds
  its gate 0.955 V above the hold node (0.88 of vdd) and turns off about 0.5 ns after smp starts
  to fall: at 0.5 ns into phi1 smp is at 0.445 V and the gate still at 1.416 V. By then the
  output reset has started, outp is 23 mV lower at 1.0 ns, and the hold node has lost 2.8 mV
  before the switch opens. The ideal copy opens as smp falls, before the reset reaches the
  output, so it keeps the whole sample. The difference between the two is the part of each
  sample that the reset takes from a SAR whose switch opens late.

Fix
  None in the product yet. The benches keep the drawn bootstrapped switch, which is the slower
  and so the more cautious SAR, and every gain and PSRR figure is read through it. The port
  table says that the outputs are valid until phi1 rises, and smp is a copy of phi2, so a SAR
  whose switch needs 0.5 ns to open loses part of the sample. A delay of the output reset
  behind the fall of smp, or an earlier fall of smp, would remove the loss. The datasheet must
  state the time that a SAR has to open its switch.

vcm sags under the switch charge
================================

Symptom
  In the function bench on the extracted core, vcm settled at 0.593 V at tt while the power-up
  precharge held it, and fell to 0.581 V after the precharge ended. At ss_cold it fell from
  0.526 V to 0.493 V, 47 mV below vdd/2. The ready time at ss_cold (4.05 us after the ramp) is
  set by this second settling, not by the bias nodes.

Cause
  vcm comes from a poly divider of about 35 kohm Thevenin resistance behind 20 pF. Every
  bootstrapped switch that connects to vcm (the two output resets and the SAR network's two
  return switches) takes the charge of its bottom plate and of the main device's gate from it in
  every cycle, about 1 uA in all, which the divider turns into a DC drop. The precharge divider
  is stiffer, so vcm moves again when it is released.

Fix
  Not fixed. The function record was moved to cycles 210 to 249, after the ready time at every
  corner, and the precharge ends sooner (C7 of 0.2 pF). A buffer for vcm whose input stays
  filtered, so that it does not pass the supply ripple, would remove both the sag and the second
  settling. It is not in the plan and needs its own review.

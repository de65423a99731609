Replica currents unequal at balance
===================================

With vctl at the tap, the first netlist gave 1.21 uA in the pmos replica
and 0.87 uA in the nmos replica at tt. The nmos sinks that pull the fixed
and steered shares out of vbp had their drains near 0.8 V while their diode
references sat near 0.29 V. In weak inversion the lv nmos has strong
drain-induced barrier lowering, which gave a mirror error of 35% at
L = 1 um and still 12% at L = 4 um (the pmos mirrors were within 4%). A
cascode MN9 biased from two stacked diodes now holds the sink drains within
50 mV of the reference diode, and the replica currents at balance agree to
3% at every corner (runs/gate_bias_op.sp).

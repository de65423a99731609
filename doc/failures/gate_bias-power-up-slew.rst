Bias nodes slow after power-up
==============================

In the whole circuit at ss_cold, vbn read 0.297 V at cycle 60 and
0.390 V at cycle 150 after the supply ramp, against 0.413 V at its
operating point. A transient of ``gate_bias`` alone at ss_cold, with the
1 us supply ramp, vctl and loads of ``benches/startup.sp``, showed two
causes once the internal nodes were read. The reference itself was
settled 1.5 us after the start of the ramp.

vbp slewed. With the replica diodes driving the outputs directly, vbp
started at vdd and was pulled down only by the sink current of MN3 and
MN5 through MN9, about 0.9 uA, into the 2.3 pF of XC1 and the load.
vbp read 1.048, 0.980, 0.762 and 0.600 V at 1.5, 2, 3 and 4 us, and the
pmos replica carried no current until about 4 us. In the whole circuit
the detector's integrator takes its tail bias from vbp, so the loop
cannot act on vctl until vbp has come down. The whole-circuit
transient was not run again to confirm this link.

The tap followed the vcm filter. vcm charges 20 pF through the divider,
and the tap, which has no capacitor of its own, sits at half of vcm. At
ss_cold vcm read 0.461, 0.519 and 0.534 V at 2, 3 and 4 us against
0.540 V, so the tap lagged the loop-filter level by up to 40 mV and the
steering pair gave too much of its tail to the nmos replica for several
microseconds. The startup bench gave vbn, vbp and vcm within 1 mV at
3.1, 3.3 and 4.3 us after vdd crossed its final level.

Both are fixed in the circuit. vbn and vbp are now driven by push-pull
stages that follow unloaded replica nodes (``refn`` and ``refp``), which
have no decoupling and settle within a few hundred nanoseconds. vcm is
precharged after power-up through a second divider of two 20 kohm rppd
resistors, switched by MP25 and MN25 until a mirror of Iref has charged
C7 (1.5 us at ff_hot to 4.9 us at ss_cold after the ramp). With the
precharge, the startup bench gives vbn and vbp within 1 mV of their
final values 0.52 to 0.63 us after vdd crosses its final level at every
corner.

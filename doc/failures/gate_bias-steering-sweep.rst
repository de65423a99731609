Steering range beyond the sweep
===============================

After the steered tail of ``gate_bias`` grew from Iref/6 to Iref, ``make gate-bias-op`` failed at
ff_hot with "the steering pair never reaches 10% or 90% in the sweep". With the larger tail the
pair runs closer to moderate inversion, and its 10% to 90% span at ff_hot is about 300 mV, wider
than the 300 mV window (tap plus and minus 150 mV) that the deck swept. The deck now sweeps vctl
from the tap minus 0.3 V to the tap plus 0.3 V, and finds the span at -151 and +149 mV at ff_hot.

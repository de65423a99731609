Zero-current start not held with uic
====================================

The first startup bench ran the transient with ``uic`` and gave the
reference nodes their zero-current values with ``.ic``. At t = 0 the
resistor node was already at 0.126 V, above the started value. With
``uic`` ngspice did not hold the ``.ic`` values at the first time point, so
the reference was never in its zero-current state. The bench now runs
without ``uic``. ngspice then holds the ``.ic`` nodes during the
operating point of the transient and releases them at t = 0, and the
resistor node starts at 0 V.

Gate bias
=========

``gate_bias`` sets the reset levels of the core gates and the output common
mode. It contains a constant-gm reference with its start-up circuit, two
replica diodes that give vbn and vbp, a steering pair that moves current
between the replicas under control of vctl, and the vcm divider. Every
figure on this page comes from the schematic netlist
``circuits/gate_bias.spice``, run through ``scripts/run_deck.sh`` with the
deck and corner named beside it.

Ports
-----

.. code-block:: spice

   .subckt gate_bias vctl vbn vbp vcm vdd vss

====== ========= ==============================================================
Port   Direction Use
====== ========= ==============================================================
vctl   input     loop-filter node, drives two gates only (no DC current)
vbn    output    nmos gate reset level, referred to vss, 2.3 pF to vss inside
vbp    output    pmos gate reset level, referred to vdd, 2.3 pF to vdd inside
vcm    output    vdd/2 from a poly divider, 20 pF to vss inside
vdd    inout     supply, pmos bulks
vss    inout     ground, nmos bulks, resistor bodies
====== ========= ==============================================================

Design
------

Reference
   MN1, MN2 (K = 4), the pmos mirror MP1 and MP2 and the rppd resistor R1
   (22 kohm) form a beta multiplier. Its current is about 3 uA at tt and
   follows the constant-gm law over the corners, so the replica currents
   track the mobility and temperature of the core. The start-up circuit
   is a weak pull-up MS1 (0.15u/40u, about 0.15 uA) on node ``start``,
   a copy of MN1 (MS2) that pulls ``start`` low once the reference
   conducts, and MS3, which joins ``vp`` to ``vn`` while ``start`` is high.
   With the reference running, ``start`` sits at 3 mV and MS3 leaks less
   than 0.1 nA.

Replicas
   The nmos replica MN6 (W = 1 um, L = 0.3 um) and the pmos replica MP7
   (W = 2 um, L = 0.3 um) are single core units connected as diodes. Each
   gets a fixed share of Iref/4 (MP3 into vbn, MN3 out of vbp) plus a
   steered share.

Steering
   MP4 supplies a tail of Iref/6 to the pmos pair MP5 (gate vctl) and MP6
   (gate ``tap``). The tap-side drain feeds the nmos replica. The vctl-side
   drain goes through the mirror MN4 and MN5 and is pulled out of the pmos
   replica. The sinks MN3 and MN5 share the cascode MN9, which holds their
   drains within 50 mV of the drain voltage of MN1. Without it the lv nmos
   drain-induced barrier lowering gives 35% of mirror error at the vbp
   level. MP8, MN7 and MN8 bias the cascode.

vcm divider
   Four equal rppd resistors of 30 kohm (R2 to R5) split vdd. vcm is the
   middle node and ``tap`` is the lower one at vdd/4. Four 5 pF cap_cmim
   filter vcm, and the tap inherits that filtering. The string draws 10 uA
   at tt.

Use
---

Drive vctl from the integrator of the common-mode detector. Raising vctl
raises vbn (nmos stronger) and raises vbp (pmos weaker). The loop settles
with vctl near the tap, which is vdd/4 (0.27 V at ss_cold, 0.30 V at tt,
0.33 V at ff_hot), so the integrator output must be able to sit there with
about 100 mV of room either side. Beyond the steering range the replica
currents stop at the fixed share or at the fixed share plus the whole tail,
so a saturated integrator cannot starve the core.

The DC output resistance of vbn and vbp is 34 to 55 kohm, so an average
load current of 0.1 uA moves them by about 5 mV. The internal decoupling
and the 1 pF of core gates hold the charge of one cycle (1 fC gives about
0.3 mV). vcm has a DC output resistance of 27 to 32 kohm.

Operating point
---------------

The figures come from ``runs/gate_bias_op.sp`` (``make gate-bias-op``). The
deck finds the tap voltage and then solves the operating point with vctl
at the tap (balance) and 50 mV either side. Loads are 1 pF cap_cmim from
vbn to vss, from vbp to vdd and from vcm to vss, and the supply is fed
through 1 ohm. The same deck ramps the supply in 1 us with vctl at balance
and finds the supply current, vbn, vbp and vcm after 40 us within 0.1 nA
and 0.001 mV of the operating point at every corner.

.. list-table:: Operating point (runs/gate_bias_op.sp, schematic)
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - tap (V)
     - 0.270
     - 0.300
     - 0.330
   * - tail Vds, vctl at tap - 50 mV / balance / + 50 mV (mV)
     - 374 / 345 / 331
     - 514 / 486 / 470
     - 656 / 630 / 613
   * - tail Vdsat (mV)
     - 95
     - 125
     - 153
   * - nmos replica current, -50 mV / balance / +50 mV (uA)
     - 0.53 / 0.64 / 0.75
     - 0.90 / 1.05 / 1.20
     - 1.37 / 1.56 / 1.75
   * - pmos replica current, -50 mV / balance / +50 mV (uA)
     - 0.73 / 0.63 / 0.52
     - 1.17 / 1.03 / 0.89
     - 1.72 / 1.54 / 1.36
   * - vbn, -50 mV / balance / +50 mV (V)
     - 0.407 / 0.413 / 0.419
     - 0.323 / 0.329 / 0.335
     - 0.247 / 0.254 / 0.260
   * - vbp, -50 mV / balance / +50 mV (V)
     - 0.608 / 0.614 / 0.620
     - 0.793 / 0.799 / 0.806
     - 0.981 / 0.988 / 0.995
   * - vcm (V)
     - 0.540
     - 0.600
     - 0.660
   * - supply current at balance (uA)
     - 13.9
     - 19.1
     - 25.5
   * - power at balance (uW)
     - 15.0
     - 23.0
     - 33.7
   * - dvbn/dvctl, dvbp/dvctl over +-50 mV
     - 0.113 / 0.121
     - 0.124 / 0.136
     - 0.130 / 0.142
   * - vctl offset for 10% / 90% of the tail on the tap side (mV)
     - -59 / +59
     - -79 / +79
     - -97 / +97
   * - DC output resistance vbn / vbp / vcm (kohm)
     - 50 / 55 / 32
     - 41 / 46 / 30
     - 34 / 39 / 27
   * - vcm -3 dB corner from vdd (kHz)
     - 211
     - 253
     - 309
   * - CPU time of the run (s)
     - 2.0
     - 1.9
     - 1.8

The tail stays in saturation with at least 236 mV beyond its Vdsat at
ss_cold. The power at tt is 23 uW against the budget of 40 uW, of which the
vcm string takes 12 uW.

Start-up
--------

``benches/startup.sp`` runs four copies of the block side by side in one
transient, each on its own supply. The first copy sees a 1 us supply ramp,
the second a 100 us ramp. The third has the supply at its final value from
the start, with the reference held in its zero-current state by ``.ic``
(``vp`` at vdd, ``vn``, the resistor node and ``start`` at 0 V, the replicas
off). The fourth is only used for the operating point, with ``.nodeset`` on
the reference, which gives the started current ``iref_ua``. The reference
current is sensed as the voltage across R1. Each settle time runs from the
instant vdd crosses 1.08 V (0.999 vdd at ss_cold) until that voltage last
rises through 90% of its started value, and it is zero when the reference
is already there. The zero-current start is timed from t = 0. A copy that
ends below 90%, or a failed measure, prints an error, leaves ``settle_us``
out and ends ngspice with exit code 1.

.. list-table:: Start-up (benches/startup.sp, schematic)
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - iref_ua
     - 1.90
     - 3.07
     - 4.52
   * - settle_1us_us
     - 0
     - 0
     - 0
   * - settle_100us_us
     - 0
     - 0
     - 0
   * - settle_zero_us
     - 0.127
     - 0.079
     - 0.052
   * - settle_us (limit 5)
     - 0.127
     - 0.079
     - 0.052
   * - supply at 90% of iref, 1 us / 100 us ramp (V)
     - 1.04 / 0.92
     - 0.95 / 0.97
     - 0.99 / 1.00
   * - vbn / vbp / vcm within 1 mV, 1 us ramp (us after vdd crosses)
     - 2.4 / 3.6 / 4.3
     - 2.1 / 2.2 / 3.7
     - 1.8 / 1.9 / 3.1
   * - CPU time of the run (s)
     - 1.9
     - 2.5
     - 1.8

On both ramps the reference reaches 90% before vdd reaches 1.08 V (the
supply row is read from the printed ``t_ref_a`` and ``t_ref_b``). vbn, vbp
and vcm take longer than the reference because they charge their
decoupling from the replica currents and the divider. Allow about 5 us
after power-up before the bias levels are final.

The same bench run on a netlist without MS3 fails at ss_cold, because the
zero-current start never leaves that state. At tt and ff_hot the leakage
of the reference starts it without help (``settle_zero_us`` of 2.9 and
0.13), so a planted fault on the start-up circuit is caught at ss_cold
only.

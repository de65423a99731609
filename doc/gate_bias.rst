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
   gets a fixed share of Iref/12 (MP3 into vbn, MN3 out of vbp) plus a
   steered share.

Steering
   MP4 supplies a tail of Iref to the pmos pair MP5 (gate vctl) and MP6
   (gate ``tap``). The tail is large against the fixed shares, so vctl can
   move each replica current by a factor of about 13 and (vbn + vbp)/2 by
   about 0.35 V per volt near the tap. With a tail of Iref/6 the loop had
   too little range (see *Common-mode loop without range*). The tap-side drain feeds the nmos replica. The vctl-side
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
about 150 mV of room either side. Beyond the steering range the replica
currents stop at the fixed share or at the fixed share plus the whole tail,
so a saturated integrator cannot starve the core.

The DC output resistance of vbn and vbp is 23 to 39 kohm, so an average
load current of 0.1 uA moves them by about 3 mV. The internal decoupling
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
     - 318 / 292 / 275
     - 438 / 413 / 395
     - 561 / 538 / 518
   * - tail Vdsat (mV)
     - 95
     - 125
     - 153
   * - nmos replica current, -50 mV / balance / +50 mV (uA)
     - 0.59 / 1.09 / 1.58
     - 1.19 / 1.80 / 2.41
     - 1.98 / 2.69 / 3.42
   * - pmos replica current, -50 mV / balance / +50 mV (uA)
     - 1.45 / 0.99 / 0.53
     - 2.28 / 1.73 / 1.17
     - 3.22 / 2.63 / 2.00
   * - vbn, -50 mV / balance / +50 mV (V)
     - 0.411 / 0.431 / 0.446
     - 0.335 / 0.354 / 0.369
     - 0.267 / 0.285 / 0.300
   * - vbp, -50 mV / balance / +50 mV (V)
     - 0.581 / 0.597 / 0.619
     - 0.756 / 0.772 / 0.793
     - 0.938 / 0.953 / 0.971
   * - vcm (V)
     - 0.540
     - 0.600
     - 0.660
   * - supply current at balance (uA)
     - 15.5
     - 21.9
     - 29.7
   * - power at balance (uW)
     - 16.7
     - 26.2
     - 39.2
   * - dvbn/dvctl, dvbp/dvctl over +-50 mV
     - 0.347 / 0.381
     - 0.339 / 0.365
     - 0.333 / 0.336
   * - vctl offset for 10% / 90% of the tail on the tap side (mV)
     - -85 / +84
     - -118 / +117
     - -151 / +149
   * - DC output resistance vbn / vbp / vcm (kohm)
     - 33 / 39 / 32
     - 27 / 32 / 30
     - 23 / 27 / 27
   * - vcm -3 dB corner from vdd (kHz)
     - 211
     - 253
     - 309
   * - CPU time of the run (s)
     - 1.5
     - 1.2
     - 1.1

The tail stays in saturation with at least 180 mV beyond its Vdsat at
ss_cold. The power at tt is 26 uW against the budget of 40 uW, of which the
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
     - 0.160
     - 0.101
     - 0.065
   * - settle_us (limit 5)
     - 0.160
     - 0.101
     - 0.065
   * - supply at 90% of iref, 1 us / 100 us ramp (V)
     - 1.07 / 0.92
     - 0.95 / 0.97
     - 0.99 / 1.00
   * - vbn / vbp / vcm within 1 mV, 1 us ramp (us after vdd crosses)
     - 3.1 / 3.3 / 4.3
     - 2.7 / 2.7 / 3.7
     - 2.2 / 2.3 / 3.1
   * - CPU time of the run (s)
     - 2.4
     - 1.7
     - 1.5

On both ramps the reference reaches 90% before vdd reaches 1.08 V (the
supply row is read from the printed ``t_ref_a`` and ``t_ref_b``). vbn, vbp
and vcm take longer than the reference because they charge their
decoupling from the replica currents and the divider. Allow about 5 us
after power-up before the bias levels are final.

The same bench run on the first-cut netlist without MS3 failed at ss_cold, because the
zero-current start never leaves that state. At tt and ff_hot the leakage
of the reference starts it without help (``settle_zero_us`` of 2.9 and
0.13), so a planted fault on the start-up circuit is caught at ss_cold
only.

Gate bias
=========

``gate_bias`` sets the reset levels of the core gates and the output common
mode. It contains a constant-gm reference with its start-up circuit, two
replica diodes, a steering pair that moves current between the replicas
under control of vctl, a push-pull drive that copies each replica onto vbn
or vbp, and the vcm divider with its power-up precharge. Every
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
vbn    output    nmos gate reset level, referred to vss, 4.5 pF to vss inside
vbp    output    pmos gate reset level, referred to vdd, 4.5 pF to vdd inside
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
   (W = 2 um, L = 0.3 um) are single core units connected as diodes on the
   internal nodes ``refn`` and ``refp``. Each gets a fixed share of Iref/96
   (MP3 into ``refn``, MN3 out of ``refp``, both 8 um long) plus a steered share. The
   replica nodes carry no load and no decoupling, so they settle in a few
   hundred nanoseconds.

Steering
   MP4 supplies a tail of 3 Iref to the pmos pair MP5 (gate vctl) and MP6
   (gate ``tap``). The tail is large against the fixed shares, so vctl can
   move each replica current by a factor of about 290. The loop needs this
   range to hold the reservoir midpoint 100 mV from vdd/2 at ss_cold. With
   a tail of Iref and shares of Iref/12 the midpoint reached only 54 mV
   there, and with a tail of Iref/6 the loop had far too little range (see
   *Common-mode loop without range*). Note that the tail also sets the
   replica current at balance (1.5 Iref), so it moves the core current and
   the gain with it. The tap-side
   drain feeds the nmos replica. The vctl-side drain goes through the
   mirror MN4 and MN5 and is pulled out of the pmos replica. The drive
   below copies the replica voltages, so the steering of vbn and vbp by
   vctl is within 3% of what it was when the replicas drove the outputs
   (see the operating point). The sinks MN3
   and MN5 share the cascode MN9, which holds their drains within 50 mV of
   the drain voltage of MN1. Without it the lv nmos drain-induced barrier
   lowering gives 35% of mirror error at the vbp level. MP8, MN7 and MN8
   bias the cascode.

Drive of vbn
   The output diode MN10 is two nmos replica units, so it carries about
   twice the replica current at the replica voltage. MN11 senses vbn and
   MN12 senses ``refn``. The pmos mirror MP11 and MP12 compares their
   currents on node ``pgn``, which has no load other than the gate of the
   pull-up MP10, so any difference of a few millivolts swings ``pgn``
   across most of the supply. MP10 then supplies what MN10 sinks at rest
   and many times that when vbn falls. When vbn rises, MN10
   sinks more and MP10 turns off. A second comparison on node ``qn`` (MP16
   against MN16, which is 1.5 times MN12) stays at vss within 10 to 15 mV
   of balance and otherwise turns on the pull-down MN17, so a large
   upward step is not left to the diode alone.

Drive of vbp
   The same circuit with the polarities swapped: the output diode MP13
   (two pmos replica units), the sense pair MP14 and MP15, the nmos mirror
   MN14 and MN15 on node ``pgp``, the pull-down MN13, and the boost
   comparison on node ``qp`` (MN18 against MP18) that drives the pull-up
   MP19. MP18 is 2.5 times MP15 because the drain-induced barrier lowering
   of MN18 at ff_hot otherwise left MP19 conducting about 2 uA at rest.

Decoupling
   C2 (vbn to vss) and C1 (vbp to vdd) are 4.5 pF each. When the core
   gates reconnect after a change of input common mode, the 2 pF of gates
   on each node share their charge with this capacitor first, so it
   roughly halves the first deviation that the drive has to remove. In
   trial runs at tt, 4.5 pF left a smaller first deviation after a
   rail-to-rail step than 2.3 pF and did not slow the recovery.

vcm divider
   Four equal rppd resistors of 30 kohm (R2 to R5) split vdd. vcm is the
   middle node and ``tap`` is the lower one at vdd/4. Four 5 pF cap_cmim
   filter vcm, and the tap inherits that filtering. Eight more 5 pF
   cap_cmim (C8 to C15) sit on ``div``, the upper inner node, as a second
   pole: computed at nominal values, vcm carries 0.031 of a 1 MHz ripple
   on vdd, against 0.128 with vcm's capacitors alone, because the outputs
   are reset to vcm and that ripple reaches both of them. The string draws
   10 uA at tt.

vcm precharge
   After power-up MP22 charges C7 (0.4 pF) with Iref/12. Until ``ready``
   crosses the threshold of the first of four inverters, MP25 and MN25
   connect a second divider of two 20 kohm rppd resistors (R6 and R7)
   across the supply, which pulls vcm to vdd/2, and MP29 and MN29 connect
   10 kohm (R8) from vdd and 30 kohm (R9) to vss to ``div``, which holds it
   at 3/4 of vdd against R2 and R3. Each pair has its own header and
   footer, so once they open no precharge resistor joins two divider
   nodes. In copies of the function bench (1 us ramp from 0, reltol 1e-3) it runs from
   0.29 to 1.76 us at tt, 0.48 to 2.57 us at ss_cold and 0.01 to 1.03 us at
   ff_hot. It draws about 60 uA while it lasts. The four inverters open
   the switches within a nanosecond of each other. MP25 is twice as wide
   as MN25, so its larger junction charge and its higher on-resistance
   leave vcm within about 1 mV when the switches open. After that vcm
   moves to its loaded value (the output and SAR resets draw on it) with a
   time constant of about 1.2 us, which sets the ready time.

Use
---

Drive vctl from the integrator of the common-mode detector. Raising vctl
raises vbn (nmos stronger) and raises vbp (pmos weaker). The loop settles
with vctl near the tap, which is vdd/4 (0.27 V at ss_cold, 0.30 V at tt,
0.33 V at ff_hot), so the integrator output must be able to sit there with
about 150 mV of room either side. Beyond the steering range the replica
currents stop at the fixed share or at the fixed share plus the whole tail,
so a saturated integrator cannot starve the core.

The DC output resistance of vbn and vbp is 0.57 to 0.79 kohm, so a load
current of 1 uA moves them by less than 1 mV. vcm has a DC output
resistance of 27 to 32 kohm. A change of the input common mode between two
amplifications leaves charge on vbn and vbp, which the drive removes within
a few cycles (see *Common-mode steps of the gates*). Allow the number of
idle cycles given there after a change of input channel.

Operating point
---------------

The figures come from ``runs/gate_bias_op.sp`` (``make gate-bias-op``). The
deck finds the tap voltage and then solves the operating point with vctl at
the tap (balance) and 50 mV either side. The replica currents are those of
MN6 and MP7, and vbn and vbp are read at the outputs of the drive. Loads
are 1 pF cap_cmim from vbn to vss, from vbp to vdd and from vcm to vss, and
the supply is fed through 1 ohm. The same deck ramps the supply in 1 us
with vctl at balance and finds the supply current, vbn, vbp and vcm after
40 us within 0.1 nA and 0.001 mV of the operating point at every corner.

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
     - 0.411 / 0.431 / 0.445
     - 0.334 / 0.353 / 0.368
     - 0.265 / 0.283 / 0.298
   * - vbp, -50 mV / balance / +50 mV (V)
     - 0.580 / 0.595 / 0.618
     - 0.756 / 0.772 / 0.792
     - 0.939 / 0.954 / 0.972
   * - vcm (V)
     - 0.540
     - 0.600
     - 0.660
   * - supply current at balance (uA)
     - 23.0
     - 32.8
     - 44.9
   * - power at balance (uW)
     - 24.9
     - 39.4
     - 59.3
   * - dvbn/dvctl, dvbp/dvctl over +-50 mV
     - 0.339 / 0.382
     - 0.330 / 0.363
     - 0.324 / 0.331
   * - vctl offset for 10% / 90% of the tail on the tap side (mV)
     - -85 / +84
     - -118 / +117
     - -151 / +149
   * - DC output resistance vbn / vbp / vcm (kohm)
     - 0.79 / 0.63 / 32
     - 0.65 / 0.66 / 30
     - 0.57 / 0.73 / 27
   * - vcm -3 dB corner from vdd (kHz)
     - 211
     - 253
     - 309
   * - CPU time of the run (s)
     - 3.8
     - 3.3
     - 3.4

The tail stays in saturation with at least 180 mV beyond its Vdsat at
ss_cold. The steering by vctl is within 3% of what the replicas gave when
they drove vbn and vbp themselves. The power at tt is 39 uW. The reference,
replicas and vcm string take 26 uW of it against their budget of 40 uW,
and the drive of vbn and vbp takes the rest against its own budget of
30 uW (see the drive currents below).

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
     - 0.001
     - 0
     - 0
   * - settle_100us_us
     - 0
     - 0
     - 0
   * - settle_zero_us
     - 0.174
     - 0.106
     - 0.068
   * - settle_us (limit 5)
     - 0.174
     - 0.106
     - 0.068
   * - supply at 90% of iref, 1 us / 100 us ramp (V)
     - 1.08 / 0.92
     - 0.96 / 0.97
     - 0.99 / 1.00
   * - vbn / vbp / vcm within 1 mV, 1 us ramp (us after vdd crosses)
     - 0.61 / 0.63 / 4.95
     - 0.55 / 0.56 / 2.83
     - 0.52 / 0.52 / 0.74
   * - CPU time of the run (s)
     - 5.9
     - 5.0
     - 4.6

The reference reaches 90% before vdd reaches its final value on both
ramps, except on the 1 us ramp at ss_cold, where it arrives 1 ns after
(the supply row is read from the printed ``t_ref_a`` and ``t_ref_b``). vbn
and vbp follow their replicas within about 0.6 us at every corner. These
start-up runs predate the second pole on ``div``. vcm is held by the
precharge until it ends and then settles to its loaded value; the function
bench reads the time until vbn, vbp and vcm stay within 1 mV, plus 30
amplifications (``ready_us``, 6.10 us after a 1 us ramp at ss_cold in the clean-clone run on c260fb2).

The same bench run on the first-cut netlist without MS3 failed at ss_cold, because the
zero-current start never leaves that state. At tt and ff_hot the leakage
of the reference starts it without help (``settle_zero_us`` of 2.9 and
0.13), so a planted fault on the start-up circuit is caught at ss_cold
only.

Common-mode steps of the gates
------------------------------

Every phi1e reconnects two core gates of 1 pF each to vbn and two to vbp.
When the input common mode changes between two amplifications, the charge
of that change arrives on the bias nodes in the next phi1e. The figures
below come from ``runs/bias_cm_step.sp`` (``make bias-cm-step``), run on the
schematic. The deck loads seven copies of the block as the core does, with
two 1 pF cap_cmim per bias node reached through ``boot_switch`` instances
of the core's width (2 um), and gives each copy its own step size. phi1e
is high for 10.5 ns of every 25 ns with 100 ps edges through 50 ohm. The
far plates are driven through 500 ohm and move from vss by the step when
phi1e rises in cycle 12, and back in cycle 32, as the input plates do when
the track switch closes. vctl is held at the tap through 10 kohm. vbn and
vbp are sampled 100 ps before each fall of phi1e. The deviation is the
larger of the up and down steps at the end of the first phi1e after the
step. The cycles are the further phi1e windows until both nodes stay
within 1 mV of their values before the step, so 0 means that the step
settles within its own phi1e.

.. list-table:: Common-mode steps of the gates (runs/bias_cm_step.sp, schematic)
   :header-rows: 1

   * - Step of the far plates
     - ss_cold deviation vbn / vbp (mV)
     - ss_cold cycles
     - tt deviation vbn / vbp (mV)
     - tt cycles
     - ff_hot deviation vbn / vbp (mV)
     - ff_hot cycles
   * - 10 mV
     - 2.1 / 2.2
     - 1
     - 1.9 / 1.8
     - 1
     - 1.7 / 1.4
     - 1
   * - 20 mV
     - 4.3 / 4.5
     - 2
     - 3.9 / 3.7
     - 2
     - 3.4 / 2.9
     - 2
   * - 50 mV
     - 11.5 / 12.3
     - 4
     - 10.3 / 10.6
     - 3
     - 8.5 / 8.6
     - 3
   * - 0.1 V
     - 24.4 / 25.7
     - 5
     - 21.9 / 23.3
     - 4
     - 13.4 / 20.3
     - 3
   * - 0.2 V
     - 42.0 / 52.1
     - 7
     - 26.0 / 49.0
     - 3
     - 22.7 / 44.6
     - 4
   * - 0.5 V
     - 74.5 / 90.3
     - 5
     - 66.2 / 77.2
     - 5
     - 82.3 / 56.5
     - 3
   * - vss to vdd
     - 229.6 / 234.4
     - 6
     - 247.2 / 191.6
     - 6
     - 250.6 / 113.6
     - 5

No step settles within its own phi1e, not even 10 mV, so the largest such
step (``largest_step_one_phase_mv``) is below the smallest one tested. The
first deviation is about a fifth of the step for small steps, and the
drive removes it within one to two further cycles. A rail-to-rail step,
such as a change of input channel, needs at most 6 further cycles at
every corner, and every step tested is back within 1 mV after 7. Note
that the deviation of the first phi1e is the error of the gate reset
levels in the first amplification after the step. Without the drive, the
replica currents of about 1 uA would have needed microseconds to return
the 2.6 pC of a rail-to-rail step at ff_hot.

The run took 276 s at tt, 345 s at ss_cold and 288 s at ff_hot of wall
time, with the three corners running at once.

Whole-circuit steps
~~~~~~~~~~~~~~~~~~~

``make input-cm-step`` runs ``runs/input_cm_step.sp`` on the whole circuit at
ss_cold and ff_hot (schematic, with the steering of 3 Iref and the sense
release at phi1e). The input holds +15 mV differential at maximum gain, and
its common mode moves between 15 mV and 15 mV below the rail: up and down
between two amplified samples, then up and down again with six idle cycles
(trk low) before the next sample. The table gives the error of the first
sample after each step against the settled samples five to nine cycles
later, and how far vbn and vbp are from their settled values when that
sample's gates are released at the fall of phi1e.

.. list-table:: Rail-to-rail input steps (runs/input_cm_step.sp, schematic)
   :header-rows: 1

   * - Step
     - ss_cold sample error (%)
     - ss_cold vbn / vbp (mV)
     - ff_hot sample error (%)
     - ff_hot vbn / vbp (mV)
   * - up, next sample
     - 3.08
     - 54.5 / 14.1
     - 6.17
     - 81.9 / 127.9
   * - down, next sample
     - 22.95
     - 172.5 / 102.2
     - 0.50
     - 12.8 / 15.5
   * - up, after 6 idle cycles
     - 2.13
     - 17.5 / 8.6
     - 0.90
     - 25.9 / 10.6
   * - down, after 6 idle cycles
     - 0.48
     - 17.7 / 10.0
     - 0.10
     - 24.1 / 11.3

A rail-to-rail step between two samples corrupts the next sample by up to
23%, so you must not change the input common mode by more than the small
steps of the table above between two amplified samples. Six idle cycles
are not enough after a rail-to-rail step either: the first sample is still
2.1% off at ss_cold and 0.9% off at ff_hot, and the bias nodes are still
10 to 26 mV from their settled values. The idle count that brings a
rail-to-rail step within 0.5% has not been found yet.

Drive currents
~~~~~~~~~~~~~~

The same deck reads the supply current of each drive at its operating
point with vctl at the tap. This is the push-pull line of the power budget.

.. list-table:: Drive currents at rest (runs/bias_cm_step.sp, schematic)
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - drive of vbn (uA)
     - 4.57
     - 6.10
     - 8.09
   * - drive of vbp (uA)
     - 2.98
     - 4.85
     - 7.12
   * - power of both drives (uW)
     - 8.1
     - 13.1
     - 20.1

The currents follow the replica currents. With vctl 50 mV from the tap,
the replica current of one side rises by up to 37% (see the operating
point table), so the drive of vbn at ff_hot would reach about 10 uA. That
case was estimated from the replica currents and was not simulated.

Switch on-resistance
====================

Every switch instance of godfia is sized from its on-resistance at ss_cold
(1.08 V, -40 C), the sizing corner, and then checked at tt and ff_hot. The
figures below come from the schematic netlists ``circuits/tg_switch.spice``
and ``circuits/boot_switch.spice``, run with ``runs/ron_sweep.sp`` through
``scripts/run_deck.sh`` at each corner.

Method
------

The deck places every instance at its chosen size in its own fixture. Port
``a`` is fed from a 100 ohm source at the node voltage, port ``b`` from a
second 100 ohm source 10 mV higher, and ``b`` carries the load of the
instance. The clocks have 100 ps edges through 100 ohm and a 25 ns period.
Each fixture has its own supply source, so the charge that recharges a
bootstrap capacitor can be measured separately.

The node voltage is swept over the range of the instance in nine steps, one
transient per step. The on-resistance is the mean of (v(b) - v(a)) / i over
33 to 36 ns, which is late in the second on phase, after the bootstrap has
charged. A DC sweep cannot show the resistance of boot_switch for that
reason. Each figure is the worst value over the range. vcm is taken as
vdd / 2.

The control capacitance is the charge delivered by the ``en`` driver on its
rising edge plus the charge delivered by the ``enb`` driver on its rising
edge, divided by vdd. The supply capacitance is the charge drawn from vdd
over one full cycle, divided by vdd. Both give power as C vdd^2 f, about
58 uW per pF at 1.2 V and 40 MHz.

Instances
---------

The node names in the instance lines are placeholders for the nets of the
top level.

============ = ============================== ======================= ======= ======== ============================================================
Instance     n Connects, phase                Node range              Load    Required Instance line
============ = ============================== ======================= ======= ======== ============================================================
in_track     2 input to Cin plate, phi1       0 to vdd                2 pF    500 ohm  ``xin_track_p inp xp phi1 phi1b vdd vss boot_switch w=5u``
in_short     1 plate xp to plate xn, phi2     0 to vdd                0.3 pF  1 kohm   ``xin_short xp xn phi2 phi2b vdd vss boot_switch w=3u``
out_reset    2 output to vcm, phi1            vcm +-0.2 V             0.2 pF  5 kohm   ``xout_reset_p outp vcm phi1 phi1b vdd vss boot_switch w=1u``
gate_reset_n 2 nmos gate to vbn, phi1e        0.3 to 0.7 V            1 pF    1.4 kohm ``xgate_reset_np gnp vbn phi1e phi1eb vdd vss boot_switch w=2u``
gate_reset_p 2 pmos gate to vbp, phi1e        vdd-0.75 to vdd-0.35 V  1 pF    1.4 kohm ``xgate_reset_pp gpp vbp phi1e phi1eb vdd vss boot_switch w=2u``
det_reset    1 sense node to vcm, phi1        vcm +-0.05 V            60 fF   20 kohm  ``xdet_reset sense vcm phi1 phi1b vdd vss boot_switch w=0.3u``
s1_top       1 CRES top to vdd, phi1          vdd-0.4 to vdd          2 pF    700 ohm  ``xs1_top cres_top vdd phi1 phi1b vdd vss tg_switch wn=0.15u wp=32u``
s1_bot       1 CRES bottom to vss, phi1       0 to 0.4 V              2 pF    700 ohm  ``xs1_bot cres_bot vss phi1 phi1b vdd vss tg_switch wn=10u wp=0.15u``
s2_top       1 CRES top to source node, phi2  vdd-0.4 to vdd          2 pF    250 ohm  ``xs2_top cres_top srcp phi2 phi2b vdd vss tg_switch wn=0.15u wp=76u``
s2_bot       1 CRES bottom to source node,    0 to 0.4 V              2 pF    250 ohm  ``xs2_bot cres_bot srcn phi2 phi2b vdd vss tg_switch wn=28u wp=0.15u``
               phi2
============ = ============================== ======================= ======= ======== ============================================================

The s2 switches carry 20 to 40 uA. They were swept with the same 10 mV test
and the 2 pF load of the fixture. At 250 ohm the drop is at most 10 mV.

Results
-------

Worst on-resistance over the node range, from ``runs/ron_sweep.sp`` at each
corner (schematic):

============ ======== ============ ========= ========== =====================
Instance     Required ss_cold      tt        ff_hot     Margin at ss_cold
============ ======== ============ ========= ========== =====================
in_track     500      351          234       199        1.4x
in_short     1000     641          416       348        1.6x
out_reset    5000     1872         1211      1022       2.7x
gate_reset_n 1400     800          527       455        1.8x
gate_reset_p 1400     816          563       491        1.7x
det_reset    20000    6721         4184      3471       3.0x
s1_top       700      500          150       86         1.4x
s1_bot       700      576          174       111        1.2x
s2_top       250      211          63        36         1.2x
s2_bot       250      210          63        40         1.2x
============ ======== ============ ========= ========== =====================

All resistances are in ohm. The mid-rail instances are worst at the top of
their range, where the body effect raises the threshold of the bootstrapped
nmos. The rail instances are worst at the inner end of their range.

Control and supply capacitance per instance, in fF, worst over the node
range (``runs/ron_sweep.sp``, schematic):

============ ======= ======= ======= ======= ======= =======
Instance     Control Control Control Supply  Supply  Supply
             ss_cold tt      ff_hot  ss_cold tt      ff_hot
============ ======= ======= ======= ======= ======= =======
in_track     2.4     2.5     2.7     19.6    20.4    21.8
in_short     2.4     2.5     2.7     14.2    14.9    16.1
out_reset    2.3     2.5     2.6     8.7     9.2     10.4
gate_reset_n 2.3     2.5     2.6     11.0    11.6    12.7
gate_reset_p 2.3     2.4     2.6     11.0    11.8    13.1
det_reset    2.3     2.4     2.6     6.9     7.5     8.6
s1_top       37.9    41.0    43.8    0       0       0
s1_bot       14.0    14.9    16.0    0       0       0
s2_top       88.5    95.9    102.4   0       0       0
s2_bot       35.1    37.8    40.7    0       0       0
============ ======= ======= ======= ======= ======= =======

In a tg_switch nearly all of the control capacitance sits on the line that
drives the wide half (``enb`` for s1_top and s2_top, ``en`` for s1_bot and
s2_bot). In a boot_switch about 0.5 fF sits on ``en`` and about 1.9 fF on
``enb``.

Power
-----

At tt (1.2 V, 40 MHz), counting every instance:

=================================== ============= ===========
Load                                Capacitance   Power
=================================== ============= ===========
phi1 and phi1b                      68 fF         4.0 uW
phi1e and phi1eb                    10 fF         0.6 uW
phi2 and phi2b                      136 fF        7.9 uW
bootstrap recharge from vdd         128 fF        7.4 uW
total                               343 fF        19.9 uW
=================================== ============= ===========

The total stays well inside the 60 uW budget. The phase generator carries
214 fF of it. s2_top alone accounts for 96 fF, so it is the first instance
to move to a boot_switch (about w=8u) if the phi2b driver needs relief.

Bootstrap checks
----------------

The same runs report, for every boot_switch instance, the largest gate to
``a`` voltage (Vga, in V), the largest gate voltage to vss (Vg, in V) and
the turn-off delay from ``en`` at mid-swing to the gate within 0.3 V of
``a`` (toff, in ps).

============ ======= ====== ====== ======= ====== ====== ======= ======= =======
Instance     Vga     Vga    Vga    Vg      Vg     Vg     toff    toff    toff
             ss_cold tt     ff_hot ss_cold tt     ff_hot ss_cold tt      ff_hot
============ ======= ====== ====== ======= ====== ====== ======= ======= =======
in_track     0.99    1.09   1.19   2.00    2.21   2.40   208     150     131
in_short     0.98    1.08   1.18   2.00    2.21   2.40   162     119     104
out_reset    0.96    1.05   1.13   1.68    1.83   1.97   95      70      58
gate_reset_n 0.96    1.06   1.15   1.64    1.74   1.82   118     88      75
gate_reset_p 0.96    1.05   1.13   1.67    1.88   2.07   117     82      67
det_reset    0.95    1.04   1.12   1.53    1.68   1.82   76      57      46
============ ======= ====== ====== ======= ====== ====== ======= ======= =======

The gate to ``a`` voltage stays below vdd at every corner. Every turn-off
fits inside the 0.5 ns non-overlap gap.

Run time
--------

One run takes 35 to 41 s of CPU time on one thread (40.6 s at ss_cold,
35.9 s at tt and 36.9 s at ff_hot in the last runs).

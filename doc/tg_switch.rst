Analog switches
===============

Two switch cells carry every switched connection of godfia. The plain
transmission gate ``tg_switch`` serves the nodes that sit near a rail. The
bootstrapped ``boot_switch`` serves every node that can sit near mid-rail,
because at ss_cold (1.08 V, -40 C) neither half of a plain gate turns on
there. A 1 um nmos and a 1 um pmos in parallel measure about 170 kohm at
0.54 V, so a plain gate would need tens of micrometres per kilohm of
resistance and would blow the clock power budget.

tg_switch
---------

The cell is an nmos (gate ``en``, bulk ``vss``) in parallel with a pmos
(gate ``enb``, bulk ``vdd``), both at L = 0.13 um. Give each half its width
with ``wn`` and ``wp``. A half that cannot conduct at the node voltage is
kept at the minimum width of 0.15u so the layout keeps its shape.

Each half is split into fingers of at most 5 um (``ng`` follows the width)
and its junction areas follow the kit formula for ``ng`` fingers. Wider
single fingers are not only poor layout: a single 28 um sg13_lv_pmos finger
models at 20 kohm where the same width in 2 um fingers gives 0.6 kohm.

.. code-block:: spice

   .subckt tg_switch a b en enb vdd vss
   xs1_top cres_top vdd phi1 phi1b vdd vss tg_switch wn=0.15u wp=32u

boot_switch
-----------

The cell is an nmos switch whose gate is held one bootstrap voltage above
port ``a`` while ``en`` is high. While ``en`` is low the bootstrap capacitor
C1 (cap_cmim) is charged to vdd between ``top`` and ``bottom`` and the gate
is held at vss. When ``en`` rises, M6 pulls the gate of M4 down, M4 connects
``top`` to the gate, M5 lifts ``bottom`` to ``a`` and M9 then holds the gate
of M4 at ``bottom``. When ``enb`` rises, M8 pulls the gate down through the
cascode M7. The capacitor is recharged only after a copy of enb delayed by
two long-channel inverters (M13 to M16). M12 then lets M2 discharge
``bottom``, and M17 lets M3 pull ``top`` to vdd. By then M5 and M1 are off,
so the recharge draws no charge from ``a`` or ``b``.

Set the main switch width with ``w``. The capacitor side is
``sqrt(14p + 9u*w)``, which gives 21 fF plus 13.5 fF per micrometre of
``w``. The bootstrap voltage is then 0.95 to 0.99 V at ss_cold and at most
1.19 V at ff_hot. Connect ``a`` to the side whose voltage the gate should
follow. For reset switches this should be the node being reset, so the
charge that lifts ``bottom`` at the start of each on phase is taken from that
node and not from the shared bias or common-mode line.

Drive ``en`` and ``enb`` with a phase and its own complement. The gate falls
to within 0.3 V of ``a`` at most 210 ps after ``en`` crosses mid-swing
(in_track size at ss_cold), which fits inside the 0.5 ns non-overlap gap.

.. code-block:: spice

   .subckt boot_switch a b en enb vdd vss
   xin_track_p inp xp phi1 phi1b vdd vss boot_switch w=5u

Ports
-----

Both cells have the same ports in the same order.

======= ========= ===========================================================
Port    Direction Use
======= ========= ===========================================================
a       inout     switched node (in boot_switch, the node the gate follows)
b       inout     switched node
en      input     on when high (nmos gate, or bootstrap start)
enb     input     complement of en (pmos gate, or bootstrap reset)
vdd     inout     supply, pmos bulks, bootstrap charge
vss     inout     ground, nmos bulks
======= ========= ===========================================================

Parameters
----------

=========== ========= ======= ============================================
Cell        Parameter Default Meaning
=========== ========= ======= ============================================
tg_switch   wn        1u      nmos width, fingers of at most 5 um
tg_switch   wp        1u      pmos width, fingers of at most 5 um
boot_switch w         1u      main nmos width, also sets the capacitor size
=========== ========= ======= ============================================

The top-level netlist from ``scripts/netlist.sh`` cannot carry parameters
on its ``.subckt`` line, because xschem writes only the ports there when
``top_is_subckt`` is set. The defaults are therefore written as a ``.param``
line inside each subcircuit, from the spice attribute of the schematic.
ngspice treats such a line as an overridable default, so an instance line
such as ``xs1 a b en enb vdd vss tg_switch wn=4u wp=8u`` sets the widths as
usual. Do not use ``m=`` on these cells. Repeat the instance instead.

Voltage ratings
---------------

In tg_switch no two terminals of a device are ever more than vdd apart.
In boot_switch every gate-source and gate-drain voltage, and every
drain-source voltage except that of M2, stays within vdd in steady state,
including M7, whose source ``stack`` is held at vdd by M11 while the switch
is on. M2's source ``bot2`` floats while the switch is on, because M2 and
M12 are both off, and the falls of enb and of its delayed copy ``enbd``
couple it below vss. With ``a`` near vdd, M2 therefore holds more than vdd
from drain (``bottom``, lifted to ``a``) to source for the whole on phase.
The usual bootstrap exception applies to the bulk. While on, the gate
reaches ``a`` plus the bootstrap voltage (2.4 V at ff_hot with ``a`` at
vdd), so M1, M5 and M9 see up to 2.4 V from gate to bulk and M7 sees the
same from drain to bulk. Across the gate oxide of M1, M5 and M9 the stress
stays at the bootstrap voltage because their channels sit at ``a``. The
n-wells of M3 and M4 are tied to ``top``, which follows the gate, so their
well to substrate junction is reverse biased by up to 2.4 V at ff_hot.

Limits
------

* The schematic has no well capacitance on ``top``. After layout, check the
  bootstrap voltage again with the extracted n-well of M3 and M4.
* Charge injection, clock feedthrough and off-state leakage are not covered
  by the sweep. Check them on the bench that uses each instance.
* The channel and overlap charge of M1 still reaches both sides at turn-off.
  On a floating node it is the largest error left (see *Gates step down when
  phi1 falls*).

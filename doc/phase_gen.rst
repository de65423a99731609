Phase generator
===============

``phase_gen`` turns the 40 MHz clock into the two non-overlapping phases of the amplifier and
their copies. phi1 (reset and track) is high while clk is low, and phi2 (amplify) is high while
clk is high. A cross-coupled NOR latch keeps them apart, because each NOR waits for the other
phase to fall at its own output pin before it lets its phase rise. phi1e is phi1 with a fall about
0.3 ns earlier, for the switches that must open before the reset switches. smp is a copy of phi2
for the sampling switches of the SAR. The track request trk gates phi2 and smp, so a cycle with
trk low has a reset phase and no amplification, while phi1 and phi1e keep running. pre and preb
drive the source-node precharge in every cycle that amplifies. Every output comes with its
complement, and each pair crosses within 25 ps at every corner. The block uses only sg13_lv transistors (82 devices) and
no standard cells.

Every figure on this page comes from the schematic netlist ``circuits/phase_gen.spice``.

Ports
-----

.. code-block:: spice

   .subckt phase_gen clk trk phi1 phi1b phi1e phi1eb phi2 phi2b smp smpb pre preb vdd vss

====== ========= =========== ======================================================
Port   Direction Design load Use
====== ========= =========== ======================================================
clk    input     3.2 fF      40 MHz clock at CMOS levels, high selects phi2
trk    input                 registered track request, high lets phi2 and smp run
phi1   output    300 fF      reset and track, also clocks the gain-control register
phi1b  output    300 fF      complement of phi1
phi1e  output    200 fF      phi1 with an earlier fall and the same or a later rise
phi1eb output    200 fF      complement of phi1e
phi2   output    300 fF      amplify
phi2b  output    300 fF      complement of phi2
smp    output    50 fF       copy of phi2 for the SAR sampling switches
smpb   output    50 fF       complement of smp
pre    output    10 fF       source precharge, from the clk rise until phi2 starts
preb   output    10 fF       complement of pre
vdd    inout                 supply, 1.08 to 1.32 V, pmos bulks
vss    inout                 ground, nmos bulks
====== ========= =========== ======================================================

The clk figure is the charge drawn through the 200 ohm source over one rising edge, divided by
vdd. The output loads are the loads the drivers were sized for. The 10-90 edge grows roughly in
proportion to the load, so a 300 fF output driving 360 fF is about 20% slower.

Design
------

Latch
   ``in1`` buffers clk (0.5/1.1 um) and ``in2`` makes its true copy. ``nora`` (clk and a delayed
   phi2) gives phi1 and ``norb`` (clk inverted and a delayed phi1) gives phi2. The feedback is
   taken at the phi1 and phi2 output pins, so the gaps include the output edges. Two inverters
   with L = 0.2 um in the phi1 feedback set the phi1 fall to phi2 rise gap. The phi2 feedback uses
   two minimum inverters. trk, inverted, is a third input of ``norb`` (a 3.2 um series pmos and a
   parallel nmos), so phi2 cannot rise in a cycle whose trk is low. trk must be stable from the
   fall of clk until phi2 has risen, which a register clocked at the rise of phi1 gives.

phi1 delay line
   Two minimum inverters between ``nora`` and the phi1 drivers have one long device each
   (L = 0.5 um), a pmos in the first and an nmos in the second. They slow only the phi1 fall, so
   phi1e leads phi1 without lengthening the phi2 fall to phi1 rise gap.

phi1e gate
   ``nande`` combines clk inverted with phi1 taken after the delay line and one more inverter.
   Its fall follows clk directly and leads the phi1 fall by the delay line. Its rise comes from
   phi1, two stages after the phi1 drivers switch, so phi1e rises 80 to 190 ps after phi1.

Precharge pulse
   ``nandp`` combines the true clock, trk and the latch node x2, which falls three stages ahead of
   phi2. pre therefore rises with clk, before the gates are released, and falls just before phi2
   rises, so the source nodes are held at the rails until the reservoir takes them over.

Output pairs
   Every output pair has two paths from one node. The true path has three inverters and the
   complement path has an always-on transmission gate in place of the first inverter, so both
   paths see the same driver and predriver. Each stage drives about five times its own width. The
   transmission gates are sized so the two crossings match at ss_cold, where they differ most.
   The 300 fF drivers are 8.4/18 um with four fingers, the 200 fF drivers 5.6/12 um and the 50 fF
   drivers 1.6/3.4 um with two fingers, for 10-90 edges near 200 ps at ss_cold.

Results
-------

The table holds the figures printed by ``runs/phase_timing.sp`` run with ``scripts/run_deck.sh``
at each corner (``make phase-timing`` runs all three). The deck drives clk through 200 ohm with
100 ps edges, loads every output with its design load (cap_cmim to vss), simulates 205 ns, and
measures the cycle that starts after 100 ns, with trk held high and pre and preb loaded with
10 fF. Times are between 50% crossings. Power is the average
over the four whole cycles from 100 ns to 200 ns.

================================ ========= ========= ========= ===========================
Figure                           tt        ss_cold   ff_hot    Limit
================================ ========= ========= ========= ===========================
phi1 high (ns)                   12.17     11.89     12.31
phi2 high (ns)                   11.73     11.33     11.91     10.35 to 12.65
phi1e fall before phi1 fall (ns) 0.307     0.418     0.251     at least 0.15
phi1 fall to phi2 rise (ns)      0.563     0.900     0.403     at least 0.25
phi2 fall to phi1 rise (ns)      0.540     0.880     0.380     at least 0.25
phi2 fall to smp fall (ns)       -0.090    -0.143    -0.066    below the previous row
smp fall to phi1 rise (ns)       0.629     1.023     0.445     above 0
phi1 rise to phi1e rise (ns)     0.114     0.194     0.080     at least 0
pre rise before phi1e fall (ns)  0.157     0.255     0.110     above 0
pre fall after phi2 rise (ns)    -0.064    -0.096    -0.045    near 0
complement crossing, worst (ps)  11.4      21.3      9.5       a few tens of ps
10-90 edge, slowest output (ps)  146       217       103       about 100 to 200 at ss_cold
phi1 while phi2 is high (mV)     0.01      0.01      0.03
supply power (uW)                134.7     116.2     155.0     at most 110 at tt
power into the loads (uW)        98.8      87.9      107.7
power of the block itself (uW)   35.9      28.3      47.4
clk input capacitance (fF)       3.2       3.0       3.3
================================ ========= ========= ========= ===========================

Every timing limit holds at every corner. The deck prints ``timing_ok = 1`` when they do and
``measures_ok = 1`` when every measure found its edge.

The supply power at tt misses the 110 uW target. The loads alone take 98.8 uW at 1.2 V
(1.715 pF switched once per cycle), which leaves 11 uW for the block, while drivers sized for
200 ps edges at ss_cold take 35.9 uW. Nearly all of that charges the gates and drains of the
drivers, so the target can only be met with drivers about three times smaller and much slower
edges.

At ss_cold the slowest edge is phi2b rising (217 ps). phi1, phi2 and their complements switch in
202 to 217 ps, phi1e and phi1eb in 209 to 216 ps, smp and smpb in 197 to 210 ps.

Each run took 212 to 225 s of ngspice analysis time on one thread (212.2 s at tt, 224.5 s at
ss_cold and 219.6 s at ff_hot), on a machine shared with other simulations.

Using the block
---------------

You need the same ``.nodeset`` as ``runs/phase_timing.sp`` in any bench that contains
``phase_gen``: phi1, phi1e, phi2b and smpb at vdd, the other four outputs at 0. Without it the
operating point fails at ss_cold.

The gaps are measured at the phi1 and phi2 pins. A heavier load on phi1 or phi2 lengthens the gap
that follows it and stays safe. A heavier load on a complement, on phi1e or on smp is outside the
feedback, so it delays that output and adds to the crossing difference or shortens the phi1e lead
instead. Keep those loads within about 20% of the design loads or rerun the deck with the real
loads.

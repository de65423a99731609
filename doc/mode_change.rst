Mode change
===========

``gain_ctrl`` registers the gain code and the track request at the rise of phi1, so g1 to g4 and
trk reach the core only at the start of a reset phase, whatever instant the controller changes
code or trk_req at. The mode-change run checks this on the whole circuit, with the register
co-simulated from its own source, by changing the code and the track request at five instants
of the cycle and sorting every sample into the old state, the new state or neither.
Every figure on this page comes from ``make mode-change`` on commit dab13db, which runs
``runs/mode_change.sp`` through ``scripts/run_deck.sh`` with the schematic netlists of every
block (``fia_core`` included, as its schematic).

Bench
-----

The deck holds the whole circuit, the SAR network and the stimulus of the gain bench. The input
holds +15 mV and -15 mV, each for two cycles in turn, so every sample's gain can be read against
the settled gain of its setting at the same input sign.

``rtl/gain_ctrl.sv`` runs in ngspice's d_cosim through Icarus. The deck compiles it with
``iverilog -g2012`` in the run folder, together with ``runs/gain_ctrl_cosim.sv``, which gathers
the register's ports into one input vector and one output vector. The logic is connected as
follows.

=============== ============================================================================
Connection      Model
=============== ============================================================================
phi1, inputs    adc_bridge at vdd/2 with a 10 ps delay (phi1 from godfia's own port)
register        d_cosim, 0.1 ns from a phi1 rise to the outputs
g1..g4, trk     dac_bridge from 0 to vdd with 100 ps edges, then 1 kohm to each port
code, trk_req   voltage sources with 10 ps edges at the supply levels
rst_n           low for the first 5 ns
=============== ============================================================================

The code starts at 2 with trk_req high. The changes start in cycle 40, after the gain has
settled from the operating point, and each is aimed at the rise of phi1 in the cycle named in
the table. The offsets follow that rise, which a short run of the deck put 0.923, 1.463 and
0.663 ns into the cycle (tt, ss_cold, ff_hot), or 0.513, 0.804 and 0.371 ns after an idle cycle,
because the phase generator's latch then has no phi2 fall to wait for. ``make mode-change`` passes these times to
the deck, and the check prints where each change fell.

===== ====================== ================= =====================================
Cycle Instant from the rise  Change            Setting
===== ====================== ================= =====================================
40    in phi2, 7 ns before   code 2 to 4       2 to 4, up
43    0.05 ns before         code 4 to 1       4 to 1, down
48    mid phi1, 6 ns after   code 1 to 7       1 to 4, up, saturated
53    0.2 ns before          code 7 to 0       4 to 0, down
58    0.2 ns after           code 0 to 5       0 to 4, up, saturated
63    in phi2                code 5 to 3       4 to 3, down
68    0.05 ns before         code 3 to 6       3 to 4, up, saturated
73    mid phi1               code 6 to 2       4 to 2, down
78    0.2 ns before          code 2 to 3       2 to 3, up
83    0.2 ns after           code 3 to 1       3 to 1, down
88    0.05 ns before         trk_req low       setting 1, idle from here
90    0.2 ns before          trk_req high      after an idle cycle
92    0.2 ns after           trk_req low
94    mid phi1               trk_req high,     1 to 4
                             code 1 to 4
96    in phi2                trk_req low
98    0.05 ns before         trk_req high      after an idle cycle
===== ====================== ================= =====================================

The record ends with the sample of cycle 100.

Check
-----

``python3 benches/sampled.py mode_change`` reads every cycle from cycle 36 on. Each cycle is
assigned to the last change before the middle of the cycle (its phi1 rise plus 12.5 ns), and its
sample must belong to the old or the new state of that change, or it counts as corrupted.

================================ ==================================================================
Sample                           Belongs to a state when
================================ ==================================================================
amplified                        g1 to g4 and trk, read within a tenth of vdd of a rail in phi2,
                                 form a thermometer code of that state's setting with trk high,
                                 and the gain (output over input) is within 0.3 dB of that
                                 setting's settled gain at the same input sign
idle                             that state has trk low, phi2 and smp stay below a tenth of vdd,
                                 and the held output is below 1 mV
every sample                     phi2 and smp each go fully on or stay fully off, no port line
                                 crosses vdd/2 while phi1 is low, and no sample of the old state
                                 follows one of the new state
================================ ==================================================================

A setting's settled gain is the median over the samples of the run that follow two amplified
cycles at the same setting. The check also counts the changes that reached the core one rise
later than the first rise after them (``late_changes``). It fails when the record is missing or
unreadable, when a vector is missing, when the record holds no change, or when a setting has no
settled sample at an input sign.

Results
-------

.. list-table:: Mode change, 65 samples from cycle 36 to 100 at each corner (runs/mode_change.sp, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - corrupted samples
     - 0
     - 0
     - 0
   * - changes taken one rise late
     - 0
     - 0
     - 0
   * - largest gain error of a sorted sample (dB)
     - 0.047
     - 0.117
     - 0.033

Every change reached the core at the first rise of phi1 after it, including those 0.05 ns
before the rise, and no sample is corrupted at any corner. The changes fell 7.66 to 8.46 ns
before the rise (in phi2), 0.194 to 0.198 and 0.044 to 0.047 ns before it, 0.204 to 0.205 ns
after it and 6.00 to 6.66 ns after it. The largest error at ss_cold is a sample of setting 2
before the first change (cycle 37), because the gain of that setting still drifts by up to 0.1 dB
between cycle 36 and cycle 77 there. At tt it is the first sample after an idle cycle (cycle 90).
Every run reached its operating point by gmin stepping.

The three runs took 1393 CPU-seconds together (user and system time of ``make mode-change``,
456 to 476 s each in parallel, about 4.6 s per cycle) and 8 minutes of wall time. An earlier run
of the same deck took 368 to 377 s per corner, so the figure varies with the load on the machine.

The port lines cross vdd/2 about 0.17 ns after the rise of phi1, when the SAR has stopped
sampling (smp falls about 0.6 ns before the rise at tt). The run cannot show what a real
flip-flop does when the code changes inside its setup window, because the register model has no
setup time. The flow constrains the inputs to arrive 0 to 5 ns after the rise of phi1, so the
changes just before the rise lie outside that constraint, and they show only that the core takes
the new state cleanly when the register does.

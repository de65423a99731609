Gain-control logic
==================

``gain_ctrl`` registers the gain setting and the track request for the analog core. It turns a
binary gain code into the thermometer code g1 to g4 that switches the CRES segments, and passes
the track request on as trk, which lets ``phase_gen`` run phi2 and smp. Codes 5 to 7 saturate at
the maximum gain. Five flip-flops with an asynchronous active-low reset hold the outputs, and
they are clocked at the rise of phi1 from ``phase_gen``. The source is ``rtl/gain_ctrl.sv``. It
carries a timescale of 1 ns / 1 ps, so you can also co-simulate it with Icarus through ngspice's
d_cosim.

==== == == == ==
code g1 g2 g3 g4
==== == == == ==
0    0  0  0  0
1    1  0  0  0
2    1  1  0  0
3    1  1  1  0
4-7  1  1  1  1
==== == == == ==

Ports
-----

======= ========= ===== ==================================================================
Port    Direction Width Use
======= ========= ===== ==================================================================
phi1    input     1     clock, the reset phase of ``phase_gen``; registers on its rise
rst_n   input     1     active-low reset, asserted asynchronously
code    input     3     binary gain code, 0 (lowest gain) to 4, with 5 to 7 read as 4
trk_req input     1     track request, high for an amplification in the next phase 2
g1..g4  output    1     thermometer gain code to the CRES segments, g1 first
trk     output    1     registered track request to ``phase_gen``
======= ========= ===== ==================================================================

Timing
------

Every output changes only at the rise of phi1. By then the amplify switches (phi2) and the SAR
sampling switch (smp) have opened, so a segment is switched while the amplifier resets and never
during an amplification or a SAR sample. The code and track request present at the rise of phi1
set the amplification that follows that reset phase. You can change code and trk_req at any other
time. In the flow, inputs are constrained to arrive 0 to 5 ns after the rise of phi1 and outputs
to settle within 11.5 ns of it, before phi1 falls.

Reset
-----

While rst_n is low, g1 to g4 and trk are 0 (lowest gain, no amplification), with or without phi1
edges. Reset is released without a synchroniser. A release within the recovery window of a phi1
rise can leave the outputs wrong until the next rise, so release it away from that edge if the
first cycle matters. The flow times recovery and removal of rst_n with the same input budget as
the other inputs.

Verification
------------

``make logic`` runs both testbenches through ``tb/run.sh``, which compiles with
``iverilog -g2012`` and runs ``vvp``. Each clocks phi1 at 40 MHz, high 11.5 ns of 25 ns.

The self-checking testbench keeps its own reference model, a table of thermometer codes with the
expected outputs tracked cycle by cycle. It drives every code 0 to 7 up and down, every
transition between two codes and toggling track requests, with the inputs changed 5, 15 and
18 ns after the rise and twice 0.2 ns before it. It asserts reset in the middle of a cycle for two
rises and runs the track sequence of 5 cycles high, 10 low, 1 high, 10 low and 5 high, with the
gain code changed while trk is low. Every output is compared after every rise and every fall of
phi1 and after the reset is asserted. A bench that makes no comparison counts as a failure.

The reset test starts with undriven inputs and rst_n. It resets once without a phi1 edge and once
with three phi1 edges and unknown inputs, and counts the outputs that are X or Z during reset,
after each release and after the next rises with the inputs driven.

The planted fault ``tests/faults/gain_ctrl_no_saturation.patch`` sets g4 for code 4 only, so
codes 5 to 7 lose the top segment. The self-checking testbench must fail on it.

Results
-------

Each row was run with ``signoff sim signoff/godfia.toml NAME --corner tt`` on commit 780cc6b.
The fault was run by ``signoff run --only faults`` on a scratch configuration that held only
this fault.

============================== ========================= ========================================
Run                            Figure                    Note
============================== ========================= ========================================
logic_bench                    failures = 0              385 comparisons
logic_reset                    unknown_outputs = 0       11 instants
logic_bench, planted fault     failures = 114            caught by spec:logic_bench
flow, slow corner              slack_slow_ns = 0.392     hold of trk_req to trk, setup 10.72 ns
flow, fast corner              slack_fast_ns = 0.102     hold of trk_req to trk, setup 11.12 ns
flow, detailed routing         route_violations = 0
============================== ========================= ========================================

Flow
----

``make flow`` (``flow/run.sh``) takes ``rtl/gain_ctrl.sv`` through the stock OpenROAD flow for
ihp-sg13g2 with ``flow/config.mk`` and ``flow/gain_ctrl.sdc``, one thread, in ``build/flow/``
(or ``$SIGNOFF_DIR``). The flow times and repairs the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners together, and its repair after the clock tree keeps a hold margin
of 0.1 ns.
The script then loads the final database with the flow's extracted parasitics in OpenROAD,
applies a 5% derate early and late, and prints the worse of setup and hold slack at each corner
and the detailed router's violation count. Setup, hold, recovery and removal are all timed.

The stock power grid needs a core at least 53.6 um wide for its TopMetal1 straps, so the die is
96 um square with a 60 um core, of which the cells fill 14% (483 um2). The routed block holds
5 flip-flops, 3 gates, 10 port buffers, 6 hold buffers, 3 clock buffers and 1 dummy clock load.

The flow run on 780cc6b took 1.1 CPU-minutes (user and system time of the script and all that it
ran) for a wall time of 62 s. The steps' own logs add up to 22 s, of which clock tree synthesis
took 7 s, global routing 4 s and detailed routing 6 s.

Noise estimate
==============

godfia samples its differential input as charge on the four gate nodes when phi1e falls. During
phi2 the inverters integrate their current onto the output load, and the SAR capacitors take the
result when smp falls. The noise of one sample is therefore the charge noise frozen on the gates,
the drain noise of the inverters integrated over phi2, and the kT/C of the output reset and of
the SAR sampling. The ``noise`` bench estimates each of these terms at maximum gain and refers it
to the input. Row ``noise_in`` holds their root sum of squares to at most 150 uVrms at tt.

The figure is an estimate. ngspice has no periodic noise analysis, and its devices make no noise
in a transient, so the bench takes the bias from a transient and runs .noise on the core held at
that bias.

Results
-------

Input-referred, differential, at maximum gain and tt, from the run described under *Running the
bench*. The budget column is the plan's.

.. list-table::
   :header-rows: 1

   * - Term
     - Printed as
     - Estimate (uVrms)
     - Budget (uVrms)
   * - Gate charge frozen at the fall of phi1e
     - ``vn_gate_uvrms``
     - 66.5
     - 70
   * - Drain noise integrated over phi2
     - ``vn_integration_uvrms``
     - 67.2
     - 90
   * - Output reset at the fall of phi1
     - ``vn_output_reset_uvrms``
     - 10.6
     -
   * - SAR sampling at the fall of smp
     - ``vn_sar_uvrms``
     - 11.5
     -
   * - Output reset and SAR together
     - ``vn_reset_sar_uvrms``
     - 15.6
     - 30
   * - Input plates at the fall of phi1
     - ``vn_input_switch_uvrms``
     - 0.5
     - 30
   * - Root sum of squares
     - ``vn_in_uvrms``
     - 95.8
     - 125 (row: at most 150)

The bench also prints the figures it used (``gain_db``, ``model_gain_db``, ``load_ff``,
``sar_ff``, ``gate_ff``, ``plate_ff``, ``window_ns``) and ``rppd_noise_ratio``.

Method
------

The bench runs one transient of the whole circuit (extracted core, other cells as schematics, the
bench's SAR load and harness) at maximum gain, started from the operating point with the node set
of the gain bench. The input is held at +10 mV in cycles 26 to 30 and at -10 mV in cycles 31 to
35, which gives the differential gain as in the psrr bench, and is zero from cycle 36 on. Cycle 37
is the noise cycle. From its record the bench takes the node voltages at the fall of phi1e and at
ten instants from the rise of phi2 to the fall of smp, placed closer together early in that window,
where the current falls fastest.

For each instant a small-signal deck holds every port of the extracted core (gates, sources,
reservoir nodes, plates and outputs) at that instant's voltage with DC sources. These decks are
an analysis aid and are never part of the transient. Each runs .noise from 100 kHz to 10 GHz for
the drain-noise current into each output, read through the output's source, and a 10 MHz AC
analysis for the transconductance and capacitance of each gate and the output capacitance.

The terms are formed as follows.

- Integration. A white current density S (one-sided) acting for a time T onto a capacitance C
  leaves a variance of S T / (2 C\ :sup:`2`). At each instant the spectrum is weighted by the
  integration window, (2/T) (sin(pi f T) / (pi f))\ :sup:`2`, which passes white noise unchanged
  and brings in the flicker noise down to 100 kHz. The resulting density is integrated as S(t)/2
  over the window, divided by the square of the load, and the two sides are added.
- Gate charge. The charge frozen on a floating gate has a variance of kT times the gate node's
  total capacitance, whatever resistances charged it. This term therefore also holds the noise
  of the 500 ohm sources and of the track switches present when phi1e falls. Each gate's charge
  reaches its output in proportion to the integral of its transconductance over the window. The
  input reaches the gate through its coupling, the gate's capacitance to its own plate less that
  to the other plate, over its total capacitance. The term is the ratio of the two, so it does
  not depend on the gain.
- Input plates. The charge that the plates keep when phi1 falls (kT/C on each plate, with the
  gates floating) only sets the common level of both plates once xsh shorts them in phi2. It
  reaches the differential output only through the difference between sides A and B, which is
  why this term is far below its budget.
- Output reset and SAR. The output reset and the SAR's return to vcm each leave kT/C on their own
  node, and the two nodes share their charge when smp rises, so together they count as kT/C over
  the whole load. The SAR sampling counts as kT/C over the hold capacitor and its return switch.
  Both are seen at the output and are divided by the gain measured in the transient.

The project's simulator options turn on KLU, and ngspice refuses .noise with KLU ("Noise
simulation is not (yet) supported with 'option KLU'"). Every small-signal deck therefore sets
``.options sparse`` after the sign-off header. The transient keeps the project's options (gear,
reltol 1e-4).

Capacitances and gain
---------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Output load per side
     - 599.3 fF
     - the sum of the six parts below
   * - Core output
     - 65.7 fF (outp), 65.6 fF (outn)
     - held decks, extracted core with the gates held, mean over the window
   * - SAR hold capacitor
     - 502.9 fF
     - cap_cmim of 18.257 um, AC at the kit's tt values
   * - Detector sense capacitor
     - 25.6 fF
     - cap_cmim of 4.082 um, whose sense node stays still for a differential signal
   * - SAR track switch (on)
     - 1.5 fF
     - its 2 um nmos with the gate bootstrapped by an ideal source
   * - SAR return switch and output reset switch (off)
     - 2.3 fF and 1.4 fF
     - their nmos devices with the gate at vss
   * - SAR sampling capacitance
     - 505.2 fF
     - hold capacitor and return switch
   * - Gate nodes
     - 1067.8 to 1100.3 fF
     - held at the fall of phi1e, with couplings of 0.916 to 0.945
   * - Plates with the gates floating
     - 173.4 fF
     - held at the fall of phi1e, core only
   * - Integration window
     - 11.69 ns
     - rise of phi2 to the fall of smp
   * - Differential gain
     - 20.93 dB (11.13 V/V)
     - transient, held levels of +10 and -10 mV

The kit's rppd resistors are checked to make noise in .noise. One deck runs .noise on one rppd
resistor of the vcm divider (1 um by 115 um, at vdd/4) and on a plain 10 kohm resistor, and
compares each above 10 MHz with 4kT/R. The bench fails if the plain resistor is more than 1% off
or the rppd resistor is outside 0.8 to 1.25 times 4kT/R. The rppd resistor reads 1.0000
(29.62 kohm). The vcm divider's noise moves both outputs alike, so it is not a term.

Running the bench
-----------------

You run the bench at tt with::

    signoff sim signoff/godfia.toml noise --corner tt --out build/n1

Its decks, logs and ngspice outputs are left in ``build/n1/spec/noise/tt``. The figures above
come from that command on commit eea31d2, on the core extracted by sign-off from
``build/gds/fia_core.gds`` as drawn by ``make layout`` (SHA-256 d95989e9...). The run took
200 CPU-seconds, of which the transient took 193 and the 13 small-signal decks about 5. At most
two ngspice processes run at a time, each on one thread. Any failed simulation, missing or
unreadable ngspice output, failed rppd check or non-finite figure makes the command exit
non-zero.

What the estimate leaves out
----------------------------

- The output conductance and the coupling of the outputs back into the floating gates. The held
  decks integrate to a gain of 25.0 dB against the 20.9 dB measured, and these effects shorten
  the integration of the drain noise as they do that of the signal, so the integration term is
  likely high, by up to that ratio (1.6).
- Drain noise between the fall of phi1 and the rise of phi2, when the inverters already draw
  current from the precharged source nodes.
- The thermal noise of the plate short (xsh) during phi2, which moves the plates apart.
- The noise of the reservoir switches, the source-node precharge and the reservoir itself, and of
  vbn, vbp, vcm and the common-mode loop. Each moves both sides alike.
- Noise that the held gates absorb (induced gate noise), flicker noise below 100 kHz, and noise
  above 10 GHz beyond a flat extension of the last point.
- Mismatch, and the other corners. The row holds the estimate at tt only.

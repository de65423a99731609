godfia datasheet
================

godfia is a programmable-gain ADC driver for the SAR ADC of a microcontroller on IHP SG13G2. It
samples a differential input, amplifies it by one of five gains from about 8 to 21 dB and hands the
result to the SAR's sampling capacitors, once in every cycle of a 40 MHz clock. It runs from the
1.08 to 1.32 V rail that it shares with the CPU and flash logic, with no LDO. The amplifier is a
fully differential floating-inverter dynamic amplifier (FIA). During amplification a floating
reservoir capacitor (CRES) feeds the two inverters and is cut off from both rails, so supply ripple
reaches both outputs alike and cancels in the differential output. The reservoir's size sets the
gain, through a thermometer-coded array of four segments.

Connecting godfia
-----------------

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Use
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, the rail shared with the logic
   * - clk
     - input
     - 40 MHz, 50% duty, CMOS levels; low is the reset phase (phi1), high is amplification (phi2)
   * - inp, inn
     - input
     - differential input, sampled at the fall of phi1; common mode anywhere from vss to vdd
   * - g1 to g4
     - input
     - thermometer gain code, g1 first; all low is the lowest gain
   * - trk
     - input
     - track request, registered at the rise of phi1; low cycles stay idle
   * - outp, outn
     - output
     - amplified sample, valid from the fall of phi2 to the rise of phi1
   * - smp, smpb
     - output
     - SAR track phase (a copy of phi2) and its complement, for the SAR's sampling switches
   * - phi1
     - output
     - reset phase, the clock of the gain-control register
   * - vcm
     - output
     - output reset level and SAR mid-scale, vdd/2 filtered

Drive g1 to g4 and trk from the gain-control logic (``rtl/gain_ctrl.sv``, see *Gain-control
logic*), clocked by godfia's own phi1, so that a setting changes only while the amplifier resets. With the register co-simulated from
its source, code and trk changes at five instants of the cycle, up to 0.05 ns before the rise of
phi1, gave no sample that belongs to neither the old nor the new setting, at any corner
(``make mode-change`` on dab13db, schematic netlists, see *Mode change*).
Connect outp and outn to the SAR's sampling switches and let smp drive them, and take the SAR's
mid-scale from vcm. The benches feed the input through 500 ohm on each side and load each output
with a bootstrapped switch onto 500 fF of cap_cmim, which a second switch returns to vcm late in
phi1, as a SAR's DAC does after its conversion. Every figure below holds for that source and load.

The benches start the IP from its operating point with the phase generator's latch given its
phase-1 state by a ``.nodeset``. Copy that line from any bench in ``benches/`` for an instance
named ``xdut``. If your bench cannot find an operating point, start from power-up instead, as the
function bench does, and read samples only after the ready time.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 40 MHz, 50% duty
   * - Corners of the figures
     - tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C)

Electrical characteristics
--------------------------

Every figure in this section comes from the clean-clone ``.ci/run`` on 630291a: the signoff run of
``signoff/godfia.toml``, with the core's layout extracted and the other blocks as schematics with
estimated wire loads ("extracted" below), unless the source column says otherwise. A blank cell is
a corner at which the specification does not hold the row. The margin is the worst corner's
distance from the limit, on the safe side when positive.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 10 16

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - Source
   * - Maximum-setting gain
     - at least 15 dB
     - 20.86 dB
     - 20.43 dB
     - 20.95 dB
     - 5.43 dB
     - extracted
   * - Smallest step between settings
     - at least 2.5 dB
     - 3.03 dB
     - 3.24 dB
     - 2.98 dB
     - 0.48 dB
     - extracted
   * - Largest step between settings
     - at most 6.5 dB
     - 3.27 dB
     - 3.66 dB
     - 3.25 dB
     - 2.84 dB
     - extracted
   * - Differential PSRR, 20 mV at 1 MHz, worst of 8 mismatch samples
     - at least 42 dB
     - 60.7 dB
     - 51.7 dB
     - 66.7 dB
     - 9.7 dB
     - extracted
   * - Single-ended rejection, advantage over the plain inverter peer
     - at least 20 dB
     - 21.53 dB
     -
     -
     - 1.53 dB
     - extracted
   * - Peer current over amplifier current (the condition of the row above)
     - 0.9 to 1.1
     - 0.997
     -
     -
     - 0.097
     - extracted
   * - Input-referred noise per sample, maximum gain (estimate)
     - at most 150 uVrms
     - 95.8 uVrms
     -
     -
     - 54 uVrms
     - extracted, ``noise`` bench (see *Noise estimate*)
   * - THD, 30 mV differential at 1 MHz, maximum gain
     - at most -40 dBc
     - -54.8 dBc
     -
     -
     - 14.8 dB
     - model fitted to its own extracted runs
   * - Model against transistors, gain of every setting
     - at most 1 dB
     - 0.27 dB
     - 0.31 dB
     - 0.26 dB
     - 0.69 dB
     - model and extracted
   * - Power at 40 MHz, maximum gain
     - at most 300 uW
     - 195.2 uW
     - (137.9 uW)
     - (264.5 uW)
     - 104.8 uW
     - extracted
   * - Function: SNDR of a 10 mV 1 MHz tone from power-up, no device noise
     - at least 40 dB (tt), 34 dB
     - 72.1 dB
     - 67.4 dB
     - 73.9 dB
     - 32.1 dB
     - extracted
   * - Output common mode against vcm, function record
     - at most 60 mV
     - 5.1 mV
     - 18.6 mV
     - 3.4 mV
     - 41.4 mV
     - extracted
   * - Output common mode against vcm, loop record (own row)
     - at most 30 mV
     - 4.7 mV
     - 18.1 mV
     - 3.3 mV
     - 11.9 mV
     - extracted
   * - Loop settling from 100 mV off
     - at most 60 cycles
     - 10 cycles
     - no record
     - no record
     - unmet
     - extracted
   * - Loop overshoot
     - at most 25%
     - 10.7%
     - no record
     - no record
     - unmet
     - extracted
   * - Gate-bias start-up
     - at most 5 us
     - 0.177 us
     - 0.294 us
     - 0.117 us
     - 4.71 us
     - schematic
   * - Phases against the track request
     - 0 errors
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - First sample after an idle run, maximum gain
     - at most 0.5 dB
     - 0.013 dB
     - 0.053 dB
     - 0.017 dB
     - 0.45 dB
     - extracted
   * - Memory of the previous sample, 30 mV step
     - at most 0.5%
     - 0.22%
     - 1.06%
     - 0.09%
     - -0.56%
     - extracted
   * - Gate common-mode step at the fall of phi1
     - at most 10 mV
     - 27.3 mV
     - 5.9 mV
     - 26.7 mV
     - -17.3 mV
     - extracted
   * - Gain-control logic: testbench mismatches, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - 0
     - RTL in Icarus
   * - Gain-control logic: slack at the slow and fast corners, 5% derate; route violations
     - at least 0 ns; 0
     - 0.392 ns, 0.102 ns; 0
     -
     -
     - 0.102 ns
     - stock flow

Power at ss_cold and ff_hot is printed by the same gain bench but is not held by the
specification, so it stands in parentheses. Stretch rows:

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 12

   * - Stretch row
     - Goal
     - tt
     - ss_cold
     - ff_hot
   * - Differential PSRR with 10 MHz ripple
     - at least 40 dB
     - 62.2 dB
     - 56.6 dB
     - 63.6 dB
   * - Maximum gain at tt
     - at least 18 dB
     - 20.86 dB
     -
     -

The function row is a transient, in which ngspice devices make no noise, so its SNDR holds
distortion, settling and numerical error only. With the noise estimate added, the model gives
37.4 dB at tt for the same 10 mV tone (the model's distortion at 10 mV is -72.8 dBc, so the noise
of 95.8 uVrms sets it). A 10 mV tone is small against the noise of one sample, and you get 40 dB
with noise from a tone of about 13.5 mV.

Gain settings
-------------

Gain of each setting, from held input levels of +15 and -15 mV (the gain bench, extracted, in the
clean-clone ``.ci/run`` on 630291a), and
the model fitted to the model bench's own runs at the same corner.

.. list-table::
   :header-rows: 1

   * - Setting (high lines)
     - Reservoir (drawn)
     - tt
     - ss_cold
     - ff_hot
     - Model tt / ss_cold / ff_hot
   * - 0 (none)
     - 245 fF
     - 8.41 dB
     - 6.94 dB
     - 8.65 dB
     - 8.35 / 7.07 / 8.63 dB
   * - 1 (g1)
     - 361 fF
     - 11.68 dB
     - 10.60 dB
     - 11.90 dB
     - 11.55 / 10.34 / 11.82 dB
   * - 2 (g1, g2)
     - 572 fF
     - 14.78 dB
     - 13.93 dB
     - 14.98 dB
     - 14.93 / 13.92 / 15.15 dB
   * - 3 (g1 to g3)
     - 1011 fF
     - 17.82 dB
     - 17.18 dB
     - 17.96 dB
     - 18.11 / 17.42 / 18.27 dB
   * - 4 (g1 to g4)
     - 2137 fF
     - 20.86 dB
     - 20.43 dB
     - 20.95 dB
     - 20.70 / 20.36 / 20.80 dB

The model (``model/godfia.py``) takes the gain from the charge that the reservoir delivers in the
amplification. The inverters discharge the reservoir towards the voltage at which they turn off,
so a setting with reservoir C gives G = A C (1 - exp(-C_t / C)): a small reservoir delivers all of
its charge and the gain grows with C, while a large one is cut off by the end of phi2 and the gain
tends to A C_t. The model bench fits A and C_t at each corner (A = 1.07e13 /F and C_t = 1.37 pF at
tt) and compares the five gains. Its reservoir swing at the end of phi2, 379, 359, 335, 303 and
257 mV at tt from setting 0 to 4, falls less with C than one exponential discharge would give,
which the fit absorbs. The model's agreement is a check of its form at each corner, not a
prediction across corners. The model's transfer curve is a fifth-order polynomial through nine
held levels from -30 to +30 mV at maximum gain, and its THD at 30 mV is -54.8, -48.4 and
-55.2 dBc (tt, ss_cold, ff_hot).

Noise
-----

The noise of one sample is an estimate: ngspice has no periodic noise analysis, so the ``noise``
bench runs .noise on the core held at the bias of instants of a transient and adds the sampled
kT/C terms (see *Noise estimate*). The model forms the same terms from its own parameters: the
gate charge kT C_g over the input's coupling to the gate, the shot noise 4q Q of the charge Q
that each side delivers, over the load and the gain, and the output reset and SAR kT/C over the
gain. Input-referred, differential, maximum gain, tt:

.. list-table::
   :header-rows: 1

   * - Term
     - Noise bench (630291a, extracted)
     - Model
     - Budget of the plan
   * - Gate charge at the fall of phi1e
     - 66.5 uVrms
     - 66.9 uVrms
     - 70 uVrms
   * - Drain noise integrated over phi2
     - 67.2 uVrms
     - 63.1 uVrms
     - 90 uVrms
   * - Output reset and SAR sampling
     - 15.6 uVrms
     - 15.7 uVrms
     - 30 uVrms
   * - Input plates at the fall of phi1
     - 0.5 uVrms
     - not counted
     - 30 uVrms
   * - Total
     - 95.8 uVrms
     - 93.2 uVrms
     - 125 uVrms (limit 150)

The model's terms use the gate node (1084 fF), output load (599 fF) and SAR capacitance (505 fF)
that the noise bench reads, the drawn input capacitor for the coupling (0.925), the gain at the
maximum setting and the reservoir swing of the model bench (274 fC delivered by each side), and
weak-inversion shot noise for the drain noise. ``python3 scripts/datasheet_figures.py`` prints
them from a run's folders. The input plates' own kT/C moves both plates alike once they are shorted
in phi2, so it reaches the differential output only through the difference between the two sides.
The vcm divider's poly resistors make noise in .noise (the bench checks 4kT/R), but that noise
moves both outputs alike.

Power by block
--------------

Supply power of each block at maximum gain and tt, 40 MHz, from ``make power-blocks`` on
de91556, which puts each block's vdd through its own probe (schematic netlists, reltol 1e-3,
cycles 30 to 39). The gain bench gives 195.2 uW for the whole IP on the extracted core.

.. list-table::
   :header-rows: 1

   * - Block
     - Power
   * - gate_bias (reference, replicas, push-pull bias drivers, vcm divider and precharge)
     - 67.0 uW
   * - phase_gen
     - 61.0 uW
   * - Core and reservoir switches (fia_core, S1, S2, source precharge)
     - 29.1 uW
   * - cm_detector
     - 25.7 uW
   * - Bootstrapped switches (output reset, gate reset, input track and short)
     - 8.1 uW
   * - Total
     - 191.0 uW

The SAR network's own switches take their bootstrap charge from a supply of their own in the
benches, so they are not in these figures.

Offset
------

godfia has no trim. The input-referred offset comes from the psrr bench, which prints the mean
differential output of its zero-input record over the gain, for each of the eight fixed-seed
mismatch samples at each corner (the clean-clone ``.ci/run`` on 630291a, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Standard deviation
     - Largest magnitude
   * - tt
     - 0.77 mV
     - 0.98 mV
     - 2.60 mV
   * - ss_cold
     - 0.87 mV
     - 0.91 mV
     - 2.55 mV
   * - ff_hot
     - 0.67 mV
     - 0.93 mV
     - 2.40 mV

Eight samples give only a rough spread. The mean includes the offset of the nominal circuit.

Against a plain inverter amplifier
----------------------------------

The se_psrr bench (extracted, in the clean-clone ``.ci/run`` on 630291a) puts godfia and a plain
inverter amplifier on one rail with 20 mV of 1 MHz
ripple. The peer is a pseudo-differential pair of CMOS inverters at the core's channel length,
AC coupled, self-biased through a long feedback device and sized to draw the same average supply
current as godfia (the ratio is 0.997 at tt). Each amplifier drives the same SAR network. The
rejection of an output is its gain for a 1 MHz input tone over its gain from the ripple:

.. list-table::
   :header-rows: 1

   * - Output
     - godfia
     - Plain inverter peer
     - Advantage
   * - outp
     - 22.64 dB
     - 1.11 dB
     - 21.53 dB
   * - outn
     - 22.83 dB
     - 1.24 dB
     - 21.59 dB

godfia's differential PSRR (60.7 dB at tt, worst sample) is its single-ended rejection plus the
rejection of the common-mode ripple by the difference of the two halves. In the model,
PSRR = G / (A_cm e), where A_cm is the gain from the supply to the output common mode and e the
relative mismatch of the halves. With the single-ended rejection of 22.6 dB at tt, the worst tt
sample corresponds to e of about 1.2% (38 dB), and the worst ss_cold sample (51.7 dB) to a larger
mismatch. The single-ended rejection is set by vcm, to which the outputs are reset every cycle:
vcm carries about 0.03 of the supply ripple at 1 MHz through its two-pole filter.

Ready time and restart
----------------------

After power-up godfia is ready when the bias nodes vbn and vbp and vcm have come within 1 mV of
their final values and the common-mode loop has had 30 amplifications. The function bench ramps
the supply from 0 in 1 us and prints this ready time, measured from the end of the ramp (the clean-clone ``.ci/run`` on 630291a):

.. list-table::
   :header-rows: 1

   * - Corner
     - Ready time
   * - tt
     - 3.78 us
   * - ss_cold
     - 6.10 us
   * - ff_hot
     - 6.00 us

vcm sets it. A precharge holds vcm at vdd/2 until the reference has started, and vcm then settles
to its loaded level (the output and SAR resets draw on it) with a time constant of about 1.2 us.
Read samples only after the ready time.

When the clock stops low, phi1 stays high and godfia stays in its reset phase, but the loop
filter is left on its own charge. After a 1 ms pause at ff_hot vctl had moved 49.6 mV, and the
first sample after the restart was 3.51% off the tone and 48.5 mV low in common mode. The samples
were back within 1% of the tone and 2 mV of the output common mode 11 cycles (0.275 us) after the
restart, and the differential output alone from the second sample (``make clock-pause`` on
dab13db, schematic netlists, see *Clock pause*). Drop the first 11 samples after the clock
restarts from a long pause.

Unmet rows
----------

These rows are missed or have no figure, and stand in ``signoff/pending`` with their attempts:

- Memory of the previous sample at ss_cold: 1.06% against at most 0.5%, after three recorded
  attempts (see *The input plates carry the previous sample*). A 30 mV step between two samples
  leaves about 1% of it in the next sample at ss_cold. If your SAR reads every sample, allow for
  it, or drop the first sample after a large input change.
- Gate common-mode step: 27.3 mV at tt and 26.7 mV at ff_hot against at most 10 mV, after three
  recorded attempts (see *Gates step down when phi1 falls*).
- Loop settling and overshoot from a 100 mV start: at ss_cold and ff_hot the loop cannot be held
  100 mV off (it starts 97.9 and 89.7 mV off), so these corners have no figure, after five
  recorded attempts (see *Common-mode loop without range*). The loop settles at tt and its
  residual row is met at every corner.
- The defined start of every bench (the operating-point finding of the design review) and the CI
  budget of CPU time are open items of the project, not of the IP.

Plots
-----

Each plot is written by ``python3 scripts/datasheet_plots.py SPEC_FOLDER doc`` from the folders of
one sign-off run (the clean-clone ``.ci/run`` on 630291a), except the layout, which
``make layout-png`` draws.

.. figure:: datasheet_gain.png

   Gain of each setting at three corners: the gain bench (solid) and the model fitted to its own
   runs (dashed).

.. figure:: datasheet_spectrum.png

   Spectrum of 40 samples of the differential output and of the supply, zero input, 20 mV of
   1 MHz ripple, the worst mismatch sample at ss_cold.

.. figure:: datasheet_transfer.png

   Transfer curve at maximum gain, tt: the held levels and the fifth-order fit, and both less the
   straight line through the fit's first two terms.

.. figure:: datasheet_loop.png

   Reservoir midpoint at the end of each amplification after the loop is released from the bottom
   of its range, three corners.

.. figure:: fia_core_layout.png

   The drawn core: input capacitors around the interdigitated inverters on the left, the reservoir
   array and its switch row on the right.

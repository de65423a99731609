Clock pause
===========

When the clock stops low, ``phase_gen`` holds phi1 high, so godfia stays in its reset phase. The
output and gate resets, the input track switches and S1 stay on, and phi2 never rises. vbn, vbp
and vcm are still driven, but the common-mode detector reaches vctl only in an amplified phi2,
so the loop filter holds vctl on its own charge and leakage moves it. After the restart the loop
must bring the output common mode back to vcm. This page gives the time that takes after a 1 ms
pause at ff_hot, for the datasheet.

Every figure on this page comes from the commands of ``make clock-pause`` on commit dab13db,
which run ``benches/function.sp`` and ``runs/clock_pause.sp`` at ff_hot through
``scripts/run_deck.sh`` with the schematic netlists of every block (``fia_core`` included, as its
schematic), and then ``python3 benches/sampled.py clock_pause`` with the function bench's record
as the reference.

Bench
-----

``runs/clock_pause.sp`` is the function bench (the supply ramped in 1 us from zero with ``uic``,
maximum gain, a 10 mV 1 MHz differential tone) with a clock that stops. Two pulse sources in
series make the clock. The first stops after cycle 350, the last cycle of the function bench's
record, 8.775 us into the run and about 1.7 us after the ready time. The second starts 40000
cycles (1 ms) later, in cycle 40351, so the clock is low, and phi1 high, through the pause. The
bench's SAR return stops with it after one more return, and the tone runs on. The record ends
240 cycles after the restart.

A transient through 1 ms with a 1 ns maximum step would take a million points, so the tran line
allows 20 ns. A 20 ns maximum step alone, however, put every sample before the pause 0.25 dB
(3.1% of the tone) above the function bench's. Two 100 MHz sources in quadrature, each across its
own 1 pF and connected to nothing else, therefore hold every step under 1 ns through the error
control while the clock runs, and fall silent in the pause. The run then repeats the function
bench's record as the table shows.

.. list-table:: Record before the pause against the function bench, ff_hot (schematic)
   :header-rows: 1

   * - Figure
     - benches/function.sp
     - runs/clock_pause.sp
   * - SNDR (dB)
     - 73.85
     - 73.94
   * - output common-mode error (mV)
     - 0.27
     - 0.29
   * - ready time after the ramp (us)
     - 6.08
     - 5.97
   * - largest sample difference, cycles 310 to 349 (% of the tone)
     -
     - 0.33
   * - largest difference of the sampled common mode (mV)
     -
     - 0.03

Check
-----

The tone has one period in every 40 cycles, so each sample after the restart has a sample of the
same run before the pause (cycles 310 to 349) with the same input, a multiple of 40 cycles
earlier. The check confirms that the two inputs agree within 1% of the tone, then compares the
two samples. A sample is within the settled behaviour when its differential output
is within 1% of the tone's output amplitude (113 mV, so 1.13 mV) and its common mode within
2 mV of the earlier sample's. The restart takes as many cycles as there are samples after it up
to the last one outside either tolerance. The check fails when fewer than 40 samples (one tone
period) stay within tolerance at the end of the record, when the record holds other than one
pause, or when the vctl vector is missing.

Results
-------

.. list-table:: Restart after a 1 ms pause with the clock low, ff_hot (runs/clock_pause.sp, schematic)
   :header-rows: 1

   * - Figure
     - Value
   * - vctl at the stop and at the restart (V)
     - 0.2658 and 0.3154
   * - first sample after the restart, differential error (% of the tone)
     - 3.51
   * - first sample after the restart, common-mode error (mV)
     - -48.5
   * - samples outside tolerance after the restart
     - 11
   * - restart time
     - 11 cycles, 0.275 us
   * - tone amplitude over the last 40 samples against the record before the pause (dB)
     - +0.001

vctl rises by 49.6 mV in the pause, and the first sample after the restart sits 48.5 mV below the
common mode it had before the pause. The differential output is back within 1% from the second
sample on (0.55% off), so the restart time is set by the common-mode loop.

.. list-table:: First samples after the restart
   :header-rows: 1

   * - Sample
     - Differential error (% of the tone)
     - Common-mode error (mV)
   * - 0
     - 3.51
     - -48.5
   * - 1
     - 0.55
     - -17.7
   * - 2
     - 0.42
     - -15.2
   * - 5
     - 0.05
     - -9.0
   * - 8
     - 0.06
     - -3.6
   * - 10
     - 0.03
     - -2.2
   * - 11
     - 0.04
     - -1.6

After a 1 ms pause with the clock held low at ff_hot, the samples are back within 1% of the tone
and 2 mV of output common mode 11 cycles (0.275 us) after the restart. A tolerance of 3 mV on the
common mode gives 9 cycles, and one of 5 mV gives 8. The run with the 20 ns maximum step alone (the deck of commit
e8e6b3b) gave the same restart time, with vctl rising by 49.2 mV and a first sample 4.19% and
-48.6 mV off.

The clock-pause run took 1415 CPU-seconds and the function bench beside it 776, for about
37 CPU-minutes and 24 minutes of wall time with the two runs in parallel.

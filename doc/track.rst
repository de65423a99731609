Track request
=============

trk, registered at the rise of phi1, lets phi2 and smp run in that cycle. With trk low the
cycle has a reset phase only, and every bootstrap capacitor and the source-node precharge are
refreshed as usual. The track bench checks the phases against trk at every corner (row
``track_phases``) and the first sample after idle runs of 10 and 40 cycles at maximum gain (row
``track_idle_gain``).

Gain after idle runs
--------------------

``make track-idle-gain`` runs ``runs/track_idle_gain.sp`` at ss_cold for each of the five gain
settings (schematic, with the steering of 3 Iref and the sense release at phi1e). Each run first
reads the gain from held levels of +15 and -15 mV with trk high. It then amplifies once in every
11 cycles and reads the gain from a +15 mV and a -15 mV sample, and then once in every 101 cycles
in the same way.

.. list-table:: Gain after idle runs, ss_cold (runs/track_idle_gain.sp, schematic)
   :header-rows: 1

   * - Setting
     - Gain with trk high (dB)
     - Once in 11 cycles (dB)
     - Once in 101 cycles (dB)
   * - 0
     - 5.90
     - +0.065
     - -0.069
   * - 1
     - 9.83
     - +0.034
     - -0.074
   * - 2
     - 13.49
     - +0.024
     - -0.063
   * - 3
     - 16.99
     - +0.011
     - -0.061
   * - 4
     - 20.43
     - -0.018
     - -0.079

Every setting stays within 0.08 dB of its gain with trk high, against the 0.5 dB allowed. Each run
takes 273 cycles.

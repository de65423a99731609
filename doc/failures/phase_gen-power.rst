phase_gen: supply power above 110 uW at tt
==========================================

``runs/phase_timing.sp`` at tt measures 132 uW, above the 110 uW target. The target assumed about
80 uW for the loads, but 1.715 pF switched once per cycle at 1.2 V and 40 MHz is 98.8 uW (80 uW is
the figure at 1.08 V), which leaves 11 uW for the block. The block itself takes 33.6 uW, mostly
the gate and drain capacitance of drivers sized for 200 ps edges at ss_cold. Meeting 110 uW would
need drivers about three times smaller, with edges far beyond 200 ps. A trial with smaller
predrivers only saved 1.3 uW and doubled the complement skew, so it was not kept. The target is
not met and the drivers stay sized for the edges.

Worst-case tracking in the sweep deck
=====================================

The first version of runs/ron_sweep.sp printed 0 for every worst-case
figure. Each transient opens a new plot, so a let inside the loop created a
new vector there and never updated the one made before the loop. The deck
now copies each result to a variable, switches to the const plot and updates
the worst-case vector there.

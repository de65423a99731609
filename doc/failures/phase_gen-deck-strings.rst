phase_gen: string tests in the timing deck
==========================================

The first version of ``runs/phase_timing.sp`` chose measure windows with
``if $pair eq 'phi1:phi1b'`` inside a ``foreach`` loop. ngspice evaluated the string as a vector
name, printed "vector phi1:phi1b is not available" and every complement measure failed. The deck
now loops over the true outputs only and names the complement as ``{$node}b``, so no string
comparison is needed.

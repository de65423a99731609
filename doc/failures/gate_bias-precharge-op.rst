Operating point of the precharge chain
======================================

With the vcm precharge added, ``make gate-bias-op`` failed at ss_cold and
ff_hot, and later at tt. Each operating point of the deck first met a
singular matrix at an internal node of R3 and was then solved by gmin
stepping, and scripts/run_deck.sh fails a run on that warning. From an
all-zero guess the chain of ``ready``, the four inverters and the
precharge switches has to flip while the reference starts, and with the
reference off ``ready`` had no DC path at all. MN28 now holds ``ready``
at vss while ``start`` is high, and a ``.nodeset`` in the cell starts
``pre`` and ``rdb`` at 0 V, the idle state. The operating points then
converge directly at every corner, and the results are unchanged.

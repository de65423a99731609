Singular matrix after repeated ac runs
======================================

The operating-point deck first measured the output impedances with three
ac runs, changing the ac magnitude of three test current sources with
``alter`` between them. From the second run on, ngspice reported a singular
matrix at an internal node of an rppd resistor at ss_cold before gmin
stepping recovered, and scripts/run_deck.sh failed the run. The
impedances are now taken from a 20 nA DC step of each test current, and the
deck has one ac run only, placed right after the first operating point.

* steady state of the storage node under rf: search with the node held, then a free run from there
* The figure comes from the held runs, since a positive surplus current at a held voltage proves the
* steady state above it. The free run checks EN and the drift, and feeds the efficiency script.

.include bench/match.inc
.include spice/hakus_top.spice

* A 1 Tohm shunt on every node lets the operating points of the held runs converge at ss_0C
* without the transient fallback, which can leave the shunt gate partly on. 100 Gohm would
* pull the divider taps 0.9% low through the resistors' internal nodes.
.option rshunt=1e12

xtop rfp rfn vstore vout en range vref 0 hakus_top
vvref vref 0 {vref}

.include bench/rf_search.inc

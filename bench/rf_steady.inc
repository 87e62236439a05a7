* steady state of the storage node under rf: search with the node held, then a free run from there
* The figure comes from the held runs, since a positive surplus current at a held voltage proves the
* steady state above it. The free run checks EN and the drift, and feeds the efficiency script.

.include bench/match.inc
.include spice/hakus_top.spice

xtop rfp rfn vstore vout en range vref 0 hakus_top
vvref vref 0 {vref}

* The detector's tap is preset for the operating point: to t_rise (30 of the divider's 75 units)
* below 0.98 V, just under the rising threshold at every corner, and to t_fall (35) above. Left
* free, the tap's loop through EN makes the operating point fail between about 1.0 and 1.2 V at
* ss_0C, and ngspice's transient fallback leaves the shunt gate partly on.
.ic v(xtop.xdet.tap)={vhold > 0.98 ? vhold * 35 / 75 : vhold * 30 / 75}
* The regulator is preset armed from 1.20 V, above its arming level at every
* corner, as a store charging from below arrives there, and disarmed below it,
* where the arming pair must arm it itself. Left free, the operating point can
* settle the arming latch half way with the shunt on (94 uA sunk at a held 1.1 V
* at ss_0C).
.ic v(xtop.xreg.armed_bar)={vhold < 1.2 ? vhold : 0}

.include bench/rf_search.inc

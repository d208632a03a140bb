# Phase generator: gap too close to the falling phase line at the corners

**What failed.** Window of 6 delay units (t0 AND NOT t6), gap from unit 2 to unit 4: the margin between
a phase line's falling 10% point and the gap's rising 10% point was 0.32 ns at tt, 0.08 ns at ss_cold
and 0.09 ns at ff_hot (target >= 0.3 ns at every corner); the other side had 0.43..0.61 ns.

**Cause.** The phase path has one gate more than the gap path (the window NAND that drives the eight
gating NANDs), and its driver carries three times the load, so the phase line's fall lags its delay
tap by about a quarter of a unit plus half its edge; the gap sat symmetric in delay units, not in time.

**Fix.** Window of 7 units (t0 AND NOT t7), gap from unit 3 to unit 5: 3 units before the gap, 2 after.
Margins now 0.73 / 0.61 ns at tt, 1.47 / 1.19 ss_cold, 0.51 / 0.43 ff_hot (0.2 ns step); the
non-overlap is 2.46 ns at tt and 4.5 ns at ss_cold.

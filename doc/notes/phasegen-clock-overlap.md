# Phase generator: ring flops' D changing before the master shut

**What failed.** The ring flops take ckr and ckrb from one pair of inverters. With inverters of W 1 / 0.65 um
into nine flops, the first change of any flop's D came 0.07 ns (tt) before the master's pass gate was shut, read as
ckr above 90% and ckrb below 10% (hold_margin_ns -0.07 at tt, -0.10 at ff_hot, build/work/pg/b3_*). The ring ran
right, but on no margin that the deck could show.

**Cause.** A pass-gate flop opens its slave on ckrb falling (its PMOS) while the master's PMOS waits for ckr to
rise one inverter later. With 0.22 to 0.25 ns clock edges at tt, the slave's output reached the next master within
that overlap.

**Fix.** Clock inverters of W 2 / 1.3 um (edges about half as long) and slave pass gates 0.35 um long, which delay
only the path through the slave. Hold margin 0.066 ns at tt and 0.038 ns at ff_hot (build/work/pg/b6_*), positive
at every locked and crossed corner (doc/notes/phasegen-timing.md).

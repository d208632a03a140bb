# Whole-circuit transient far too slow for CI

**What failed.** The first whole-circuit run (every block as transistors, the sequencer as kit cells, about
2,300 MOSFETs) took 564 s of CPU for 5 us of simulated time at tt (build/work runs of the gain deck, cut to
5 us, KLU and device bypass on): about 110 s a microsecond, so a 20 us gain run would take over half an hour and
CI, with about 150 us of simulated time a corner, would not fit its two hours. The sequencer alone, simulated as
its 49 kit cells, took 10 s for 0.3 us with ngspice's defaults.

**Cause.** Two things multiply. (1) Every clock edge, 32 a microsecond, sets off a cascade of logic transitions
that ngspice resolves with about 35 time points of 0.2 ns, so there are about 1,100 time points a microsecond
whatever the analog part does, at 7 to 8 Newton iterations each. (2) Every BSIM4 instance of the kit costs about
4 to 5 us an iteration (its body-resistor network adds nodes), and many instances were parallel copies with
identical nodes: 254 splitter shares in each weight-trim cell, 16 tail devices in the summing amplifier.

With the phases running it is worse: the analog blocks and the phase generator alone (no sequencer) took about
2,500 time points and 20,000 iterations for 1.1 us, since every clock edge runs down the phase generator's
delay line, its gating and the eight drivers, one transition after another.

**Fix.** (a) ngspice options in the whole-circuit fixture: KLU, device bypass, Gear integration
(benches/include/fixture.sp), which cut the sequencer-alone run from 22.5 s to 13 s a microsecond, and a
truncation-error factor trtol = 20 (against 7), which halved the time points and cut the iterations by 40% on the
phase-generator-and-analog profile (1.1 us: 2,491 points and 19,656 iterations at 7, 1,281 and 11,831 at 20). The
steps at the edges are set by the logic's transitions; the 2 MHz signal and the 400 ns time constant are followed
with the 5 ns largest step either way. A looser reltol (2e-3) would have cut more, and was not taken: the
harmonic rejection is a 0.3% residue of large tap currents. (b) Parallel
copies merged into one instance with fingers (w = k W_unit, nf = k), so that each finger keeps the unit's
geometry (doc/notes/sim-cost-fingers.md). (c) Bench lengths kept to what the measurement needs: the DFT windows
are whole periods after the assist and three time constants; the wake bench's first wake is cut short once the
bank is full. Measured CPU times of each bench are in the README.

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

**Fix, and what was tried and dropped.** (a) KLU and Gear integration in the whole-circuit fixture
(benches/include/fixture.sp): Gear cut the sequencer-alone iterations by about 20%. (b) Parallel copies merged into
one instance with m and mult (doc/notes/sim-cost-fingers.md): 600 fewer instances, same figures. (c) Bench lengths
cut to what the measurement needs (doc/notes/bench-length.md), and the sequencer's bias and common-mode waits cut
from 3 us to 1.5 us.
Tried and dropped at first: device bypass (bypass=1) halved the sequencer-alone time and seemed to move the whole
circuit's output by 0.24 dB (2.5 us diagnostic runs, build/work), but those records were still settling, where any
shift of the start moves the amplitude; on settled 11 us runs it moves the gain by 0.002 dB and is now used
(doc/notes/sim-cost-levers.md); a looser truncation-error factor (trtol = 20 against 7) halved the time
points, but the phase generator's ring lost its one-hot order in two runs (the first phase pulse came on p1, and
two phases went missing at 2.3 us), and the gain runs with it read -7.6 to -60 dB. With neither, a whole-circuit
run costs about 250 s of CPU a simulated microsecond on one thread: the gain bench (11 us) about 45 minutes a
corner, which CI can hold, but not the trim bench (61 us a corner) and the wake bench (18 us a corner) over three
corners. What is left to do: fewer devices that switch at every clock edge (the sequencer is 692 transistors for
a few counts; the phase generator's delay line sets off a cascade at both clock edges), which is the next step's
work.

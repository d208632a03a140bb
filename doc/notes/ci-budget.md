# CI's budget and the trim bench

**What failed.** CI must finish within 180 CPU-minutes (so that it also ends within two hours on a 2-core
machine) and measure every transistor row at every corner. After the cost levers that are right at every corner
(doc/notes/sim-cost-levers.md: Gm units as one instance a tap, device bypass, the delay line cleared on the
falling gclk edge) a whole-circuit run still costs about 80 to 100 s of CPU a simulated microsecond with the phases
running (tt lowest, ff_hot highest). The benches then need, over the three corners:

| bench | simulated a corner | CPU, three corners | where it runs |
|---|---|---|---|
| gain | 11 us | about 50 min | CI |
| wake | 24 us (en at 2 us) | about 115 min | CI |
| block decks, stab, noise, pd | - | about 13 min | CI |
| trim: block stage, 2, 6 and 10 MHz (11 us each), five tones (28 us) | 61 us | 313 min (98, 101 and 114 a corner, machine loaded) | `make long` |

CI runs 3 and 4 (README) took 177.9 and 180.8 CPU-minutes with gain and wake at every corner, the same work:
CI sits at the edge of its budget, and run 4 was 0.8 CPU-minutes over it. The trim bench alone is over the budget, so it runs outside CI (benches/long.toml, `make long`), and its rows
(hr3, hr5, bw, rej500, phase_order_trim) stand in signoff/pending with the figures of its last run.

**Cause.** Two things set the cost, and neither yields to a solver setting. The 100 kHz bandwidth gives a 3.2 us
time constant (4.5 us at ss_cold with mid codes), so every run must settle for several microseconds after the
assist before a figure stops moving. And the two logic blocks, the sequencer (645 transistors) and the phase
generator (462), switch at every gclk edge: they hold most of the devices that ngspice evaluates at each of about
2,200 time points a microsecond. The co-simulated sequencer removes its transistors, but the presence of
event-driven instances makes ngspice 45 take about 2.6 times the time points, so it saves nothing.

**Fix still to make.** Fewer devices that switch at every clock edge (a leaner sequencer whose counter runs from a
slower clock, and a phase generator with fewer cells in its delay line), or a cure for the event-driven time
points, so that the trim bench's 61 us a corner fit beside the gain and wake benches.

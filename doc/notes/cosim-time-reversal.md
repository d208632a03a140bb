# Production bench: the co-simulation's time reversals

**What failed.** On the lean phase generator the production bench at tt stopped with "ngspice failed (Error)",
although every run had reached its stop time and written its records (build/work/pg/trim_tt). The logs held
"Error: time reversal (5.333442e-06->5.333425631e-06) in Icarus Shim VPI!" once in the 10 MHz run and twice in the
wake run; the kit-cell generator had never produced one in CI runs 10 to 12.

**Cause.** d_cosim's Icarus shim prints this, and goes on, when the analog solver backs up to a time before one
that the logic has already reached; ngspice can reject a step after the logic advanced, and Icarus cannot go back.
The logic then stays ahead by the reversal's span (16 ps here). An input edge inside that span would reach the
logic late by at most the span, and an output event inside it could be lost with the rejected step; an event
outside it is unaffected. The new generator's edges make ngspice reject steps at other times than before.

**Fix.** The bench no longer treats the message as a failed run. After the runs, benches/trim.py reads every
reversal and fails the bench if one is garbled, not backwards, longer than 1 ns, or within 5 ps of a logic event.
The events are every crossing of the logic's inputs (clk16 at the middle of its edges, from the deck's own clock
source, and en's edges from the deck's t_en, t_off and t_on) and the times 0.3 to 1.2 ns after each, where the
functional models' cells (0.3 ns each, the Makefile's UNIT_DELAY) can switch. The bench prints the count of each
run (cosim_reversals_NAME). tests/test_post.py gives the rule known answers: a reversal between two events passes,
one over the clock edge, over gclk 0.6 ns after it or over en's edge fails, and so do a long, a forward and a
garbled one.

**Run.** The three reversals at tt (each about 16 ps) lie between a clk16 edge's events: 5333.43 to 5333.44 ns
in the 10 MHz run (clock crossing at 5333.0 ns, NAND at 5333.3 ns, gclk at 5333.6 ns), and 2145.85 to 2145.86 ns
and 3645.85 to 3645.87 ns in the wake run (crossings at 2145.5 and 3645.5 ns, NAND 0.3 ns later). With the check the bench gives its figures
(doc/notes/phasegen-timing.md, README).

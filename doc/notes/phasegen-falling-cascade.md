# Phase generator: the delay line cascaded at both clock edges

**What failed.** The window and gap delay line was a plain chain of seven clkdlybuf4s50_1 cells. Every falling
gclk edge ran down the chain one cell after another (about 3 ns at tt, 5 ns at ss_cold), although no falling tap
carries timing. The simulator resolves each of those transitions in turn, so the line cost time points at both
edges of every clock, in the block deck and in every whole-circuit run (NAVPF design review, second round, S4).

**Cause.** A delay chain delays both edges alike. Only its rising taps were needed.

**Fix.** Each stage is a clkdlybuf4s50_1 followed by an and2_1 whose other input is the buffered gclk (t0), so
the whole line drops one gate after gclk falls and the seven cells discharge side by side. The rising taps keep
their order and place the window and the gap as before (doc/notes/phasegen-timing.md). Because t3 and t5 now fall
together, the gap NAND takes t0 as a third input, so the gap cannot glitch on the falling edge.

**Run.** The block deck at tt with the old and the new netlist (build/work/phase/cost_old and cost_new: ngspice on
one thread, on the deck that `signoff sim` generated, with rusage added). In the deck's logic run (default tolerances,
5 ns step limit, 3.47 us) the block alone took 1,434 accepted time points a microsecond with the ring running
before and 1,086 after (-24%), 36,496 against 25,494 iterations (-30%), and 78 against 65 s of CPU, although the
block has 42 more transistors. The ring ran right in both: no phase-order error, and both corrupted states
cleared.

# Production bench: the co-simulation's time reversals

**What failed.** On the lean phase generator the production bench at tt stopped with "ngspice failed (Error)",
although every run had reached its stop time and written its records (build/work/pg/trim_tt). The logs held
"Error: time reversal (5.333442e-06->5.333425631e-06) in Icarus Shim VPI!", each after a d_cosim note "XSPICE time
is behind vtime"; the kit-cell generator had never produced one in CI runs 10 to 12.

**Cause.** d_cosim runs Icarus forward only once an analog step has been accepted, and Icarus cannot go back. When
the analog solver then backs up to a time the logic has already passed, Icarus's shim prints the message and goes
on, the logic ahead by the span (10 to 30 ps here). With clk16's 20 ps edges (below) every reversal sat exactly
0.28 to 0.30 ns after a clk16 edge, where the sequencer's flops switch its outputs (0.3 ns clock-to-output in the
functional models): the solver goes back to take in an output that fell inside a step. d_cosim keeps such an
output and gives it out at its own time. phase_en rose at 2333.49 to 2333.62 ns in every run at the three corners,
also at ss_cold and ff_hot, where a reversal fell on its own flop's switching (build/work/pg/trim3_*). What d_cosim
cannot put right is an input edge inside the span, which would reach the logic late by up to the span; d_cosim
prints its own alarms for an input replayed in the past, an output given an impossible delay, and a full queue.

**Fix.** The bench no longer treats the message as a failed run. After the runs, benches/trim.py reads every
reversal and fails the bench if one is garbled, not backwards, longer than 1 ns, or reaches back over an input edge
(clk16 at the middle of its edges, from the deck's own clock source, and the whole of en's 1 ns ramps from the
deck's t_en, t_off and t_on, each taken up to 50 ps late, since the logic sees a crossing at the first time point
after it), and on any of d_cosim's alarms. The bench prints the count of each run (cosim_reversals_NAME).
tests/test_post.py gives the rule known answers: a reversal over the flops' outputs passes; one over a rising or
falling clock edge, just after it, over en's edge or in the middle of its ramp fails, and so do a long, a forward
and a garbled one and each alarm. The rule took in en's whole ramp after CI run 14; its logs and those of long
run 5, read again under it, pass with the same counts.

**Second finding.** With clk16's 1 ns edges the logic saw each crossing only at the first time point after it, so
gclk followed clk16 by 0.07 to 0.55 ns, a different amount each cycle (build/work/pg/lag, 4.2 us at tt), and the
phase lines' rising edges spread over 0.35 ns about the clock grid (standard deviation 0.11 ns, trim2_tt). The
co-simulation's benches now give clk16 20 ps edges through the same 20.5 ns crossing (benches/include/seq_cosim.sp):
the spread fell to 0.06 ns (standard deviation 0.012 ns, trim3_tt), and the band run's bandwidth drift from
-0.48 to -0.05 kHz at ss_cold (trim2 and trim3). The gain and pd benches keep the 1 ns edges into the transistor
sequencer.

**Runs.** trim3_tt, trim3_ss_cold and trim3_ff_hot (`signoff sim` one corner each, the three at once): 6, 1 and 7
reversals in the wake runs and 4, 2 and 6 in each 11 us run, none over an input edge, no alarm, no phase-order error.

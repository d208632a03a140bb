# Sequencer: a counter that wraps after an upset

**What failed.** The sequencer's counter stopped with `count != READY_AT`. A count that passed READY_AT without
equalling it (an upset of a counter flop, or the ring fault of the NAVPF design review, second round, S6) ran on
to the top of its 8 bits, wrapped to 0 and replayed the whole wake-up. In the review's wake run at ff_hot, ready
rose 6 us early and every enable dropped one clock later.

**Cause.** An equality stop can be jumped over, and the outputs were decoded from the count at every edge, so a
wrapped count also took back ready, phase_en and cmfb_en.

**Fix.** The counter counts only while `count < READY_AT` and ready is low, and the output flops hold their state
once ready is high. The outputs still come straight from flops, and the parameters keep their values.

**Run.** A logic simulation of rtl/navpf_seq.sv (Icarus Verilog, behavioural clock-gate cells) forced the count
for one clock in two cases: to 5 after ready, and to 240 before ready. With the old RTL ready fell twice with en
high and the count ended at 224. With the new RTL ready stayed high, the count held at 240, and ready rose 14.14 us
after en in the undisturbed sequence, as before. `make` then rebuilt build/seq/ (50 kit cells, 15 of them
dfrtp_1, 645 transistors). The blk_seq deck (default tolerances, 5 ns step limit) ran the synthesised netlist as
transistors at tt and ff_hot (build/work/phase/seq2_tt and seq2_ff_hot), with the same figures at both corners.

| output | after en rises |
|---|---|
| bias_en | 0.124 us |
| cmfb_en | 1.124 us |
| phase_en, assist | 1.624 us |
| assist length | 4.50 us |
| ready | 14.124 us |

Every output stayed high until en fell and cleared 0.85 to 0.91 ns after it. The deck took 314 s of CPU at tt
and 502 s at ff_hot for 16.5 us.

Note that the deck in its earlier form, with .meas lines and a .control block that calls `run`, printed no figure
when run here with the shorter stimulus (build/work/phase/seq_tt): the .control block could not see the .meas
results, and the transient ran twice. The measures now sit in the .control block after one `tran`.

Later change: the counts moved to CMFB_AT 24, PHASE_AT 32, ASSIST_LEN 48 and READY_AT 232 (doc/notes/bias-wait.md,
doc/notes/gain-settling.md), so the times in the table above are those of the earlier counts. The counter's compare
and hold are unchanged.

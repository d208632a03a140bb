# Phase generator deck: sub-nanosecond figures drift with the default truncation error

**What failed.** With the kit cells' junction areas in place, the block deck was moved to ngspice's default
tolerances. The ring then ran right at tt and ff_hot (no phase-order error, both upsets cleared), but the timing
figures moved with the step limit. At tt the gap width read 0.73 ns with a 5 ns step limit, 1.07 ns with 0.1 ns
and 1.00 ns with 0.05 ns, and the non-overlap 3.08, 3.54 and 3.36 ns. The previous deck's 0.1 ns step did not
settle them either.

**Cause.** Not traced further. With the default truncation-error factor (trtol = 7) the simulator resolves each
logic edge with few points, so each stage's delay is off by some tens of picoseconds; the errors add up along the
seven stages and the phase path, and the 10% and 50% crossings are read by interpolation between sparse points.

**Fix.** The deck has two runs. The logic run keeps the default tolerances and the whole-circuit benches' 5 ns
step limit, since the ring must run right under them, and gives the phase-order count, the recovery from
corrupted states, overlap and leakage. The timing run (to edge 18) uses trtol = 1 with the same step limit and
gives the widths, margins, edges, hold margin and active current.

**Run.** At tt, trtol = 1 gave a gap width of 0.961 ns, non-overlap 3.280 ns and gap margins 1.083 / 0.880 ns with
a 5 ns step limit, against 0.968, 3.300 and 1.100 / 0.869 ns with a 0.05 ns step (build/work/phase/t1s5 and
t1s005): within 0.02 ns. The timing run takes about 50 s of CPU at tt.

Note that the whole-circuit benches also run at trtol = 7, so the phase timing inside them carries errors of the
same size (about 0.2 ns on the non-overlap and the gap width at tt).

# Phase generator timing

navpf_phasegen is drawn from hand-made transistor stages (273 MOSFETs, against 462 in the kit-cell generator it
replaced). Everything is timed from the rising gclk edge through three delay stages, each a 4 um NMOS that slowly
discharges a small node, followed by an inverter that sharpens the edge. A long device scales less across the
corners than a gate does (0.91, 1.13 and 1.56 ns a stage at ff_hot, tt and ss_cold), so the window stays wide
enough at ff_hot without growing much at ss_cold.

- The window (wb low, every phase line forced low) runs from t0, the buffered gclk, to t3.
- The ring is clocked from t1, so the window is open before any Q moves and Q has settled a stage before it closes.
- The gap runs from t1 to t2. The phase path has one gate more than the gap path and three times its load, so the
  first stage is 4.6 um long and the others 4 um, which gives about equal margins at ff_hot.
- When gclk falls, each stage's short PMOS clears its node in one fast gate, so the taps fall in order, quickly,
  and the gap (t1 AND NOT t2) cannot glitch. No falling tap carries timing.
- The ring is eight static master-slave flops with pass gates, each latch holding through a feedback pass gate,
  with D0 = NOR(Q0..Q6) AND ens so that any state returns to one-hot within eight edges.
- phase_en low clears the ring at once, master and slave (all lines low, also with gclk stopped). Its release
  passes a flop on the falling ring clock, half a period from the ring's edges, and one-hot starts with p0 on the
  next rising edge. While phase_en is low d0 is held low, so no master fights its clear. eq is phase_en inverted.
- Every PMOS that is off in power-down is the kit's hvt device or at least 0.18 um long (NAVPF design review,
  third round, T3).

## Figures

From the block deck (benches/blocks/phasegen.sp, bench blk_phasegen), `signoff sim` on the worktree of this
change, runs build/work/pg/b7_* (locked corners from signoff/navpf.toml, crossed ones from benches/crossed.toml).
Widths at the 50% level, margins at the 10% levels, from the deck's timing run (trtol 1); order, recovery and
leakage from its logic run (default tolerances, 5 ns step limit). The passive corners (rclow, rchigh) read exactly
as their transistor corners, since the block has no resistor or capacitor of the kit.

| figure | limit | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv |
|---|---|---|---|---|---|---|
| phase width, least (ns) | | 58.761 | 57.215 | 59.520 | 59.162 | 58.485 |
| widest less narrowest (ns) | <= 0.1 | 0.003 | 0.015 | 0.006 | 0.007 | 0.008 |
| non-overlap, least (ns) | >= 2 | 3.40 | 4.81 | 2.70 | 3.02 | 3.65 |
| gap width, least (ns) | >= 0.7 | 1.15 | 1.54 | 0.94 | 1.02 | 1.24 |
| gap margin to the falling line (ns) | >= 0.6 | 0.96 | 1.39 | 0.71 | 0.84 | 1.01 |
| gap margin to the rising line (ns) | >= 0.6 | 0.92 | 1.35 | 0.75 | 0.82 | 1.02 |
| ring hold margin (ns) | >= 0 | 0.066 | 0.109 | 0.038 | 0.063 | 0.060 |
| slowest 10-90% edge (ns) | <= 1 | 0.50 | 0.77 | 0.38 | 0.49 | 0.49 |
| edges to one-hot after an upset | <= 8 | 6 | 6 | 6 | 6 | 6 |
| phase-order errors, overlaps, idle highs | 0 | 0 | 0 | 0 | 0 | 0 |
| active current at 16 MHz (uA) | | 11.5 | 10.1 | 13.4 | 12.6 | 10.5 |
| leakage, phase_en low, gclk stopped (nA) | | 0.61 | 0.36 | 7.43 | 0.75 | 4.97 |

The hold margin is strict: from the time a master's pass gate is shut (ckr above 90% and ckrb below 10%) to the
first change of any flop's D (every Q and d0), at the 50% level. The kit-cell generator gave non-overlap 3.28,
5.80 and 2.37 ns and phase widths of 58.86, 56.19 and 59.84 ns at tt, ss_cold and ff_hot, so the phases are within
0.7 ns of what the trim was set on. Power-down current at ff_hot with the whole circuit (pd bench,
build/work/pg/pd6_ff_hot): 0.297 uA, of which 0.015 uA on vddd, against 0.300 uA before.

## Checks of the deck's own measures

The upsets give known answers. Two adjacent ones (q1 and q2) must be one-hot again 6 edges later, when the leading
one has left q7 and the trailing one sits there, and all zeros 1 edge later. The deck printed 6 and 1 at every
corner. The order count, run once over cycles 2 to 45 so that it spans both upsets, read exactly the 9 errors that
the upsets predict (build/work/phase/ordertest, on the kit-cell generator). A logic run cut short before its stop
time makes the deck print an error and exit with status 1 instead of figures (build/work/phase/guard).
The hold margin was checked once against crossing times that a short script read from the same waveform at tt, on
an earlier cut with slower clock edges (build/work/pg/b3_tt): ckr crossed 90% 2.317 ns after the gclk edge, ckrb
10% at 2.096 ns, and q7 fell through 50% at 2.250 ns, so -0.067 ns, where the deck printed -0.0675 ns.

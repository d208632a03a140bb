# Phase generator timing

Everything in navpf_phasegen is timed from the rising gclk edge through one delay line. The buffered clock t0
starts seven stages, each a clkdlybuf4s50_1 followed by an and2_1 whose other input is t0, so the taps t1 to t7
rise one stage apart (about 0.5 ns at tt: 0.42 ns for the delay cell alone, and the window below grew by
0.56 ns when the AND gates came in).

- The window (wb low, every phase line forced low) lasts from t0 to t7, seven stages.
- The ring is clocked from t1 through a clkbuf_4, so the window is open before any Q moves, and Q has settled
  several stages before it closes.
- The gap runs from t3 to t5. The phase path has one gate more than the gap path (the window NAND) and drives
  three times the load, so its falling edge lags its tap. Three stages before the gap and two after it give
  about equal margins at the 10% levels.
- When gclk falls, t0 falls and every AND output drops one gate later, so the whole line clears at once. No
  falling tap carries timing, and the gap NAND also takes t0, so the equal falls of t3 and t5 cannot glitch it.
- phase_en clears the ring asynchronously (all lines low at once, also with gclk stopped). Its release passes a
  flop on the falling ring clock, half a period away from the ring's edges, and one-hot starts with p0 on the
  next rising edge. eq is phase_en inverted.

## Figures

From the block deck (benches/blocks/phasegen.sp, bench blk_phasegen, `signoff sim` runs build/work/phase/v3_*).
Widths at the 50% level, margins at the 10% levels, from the deck's timing run (trtol 1).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase width, least (ns) | 58.86 | 56.19 | 59.84 |
| non-overlap, least (ns) | 3.28 | 5.80 | 2.37 |
| gap width, least (ns) | 0.96 | 1.60 | 0.73 |
| gap margin to the falling line (ns) | 1.08 | 2.04 | 0.74 |
| gap margin to the rising line (ns) | 0.88 | 1.63 | 0.61 |
| ring hold margin (ns) | 0.155 | 0.328 | 0.087 |
| slowest 10-90% edge (ns) | 0.49 | 0.77 | 0.38 |
| active current at 16 MHz (uA) | 16.2 | 14.1 | 18.7 |
| leakage, phase_en low, gclk stopped (nA) | 1.4 | 0.9 | 11.7 |

The hold margin is the first D change after the ring clock's 50% point, less 0.08 ns (the largest hold time of
dfrtp_1 in the kit's tt, ss and ff tables for clock and data slews up to 0.5 ns).

Against the line that cascaded at both edges (the same deck at tt, build/work/phase/cost_old), the AND gates
lengthen each stage by about 0.08 ns. The window grows by 0.56 ns (phase width 59.43 to 58.86 ns), the gap widens
from 0.81 to 0.96 ns, the gap margins grow from 0.83 / 0.72 to 1.08 / 0.88 ns, and the active current rises from
14.7 to 16.2 uA.

## Checks of the deck's own measures

The upsets give known answers. Two adjacent ones (q1 and q2) must be one-hot again 6 edges later, when the leading
one has left q7 and the trailing one sits there, and all zeros 1 edge later. The deck printed 6 and 1 at every
corner.
The order count, run once over cycles 2 to 45 so that it spans both upsets, read exactly the 9 errors that the
upsets predict (build/work/phase/ordertest). A logic run cut short before its stop time makes the deck print an
error and exit with status 1 instead of figures (build/work/phase/guard).

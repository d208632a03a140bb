# Harmonic rejection: what sets the residue at 11 us

**What was seen.** The trim bench reads hr3 and hr5 over 10 to 11 us and prints their change from the window
before. In long run 1 the rejections still rose by 0.4 to 2.5 dB a microsecond at every corner, and ss_cold gave the
lowest figures (hr3 61.5 dB, hr5 68.3 dB, against 75.4 and 72.3 dB at tt), so the question was whether the trim's
steps, the read switches' settling or the phase widths set the ss_cold residue.

**What the records show.** The same records (build/long/trim_*/spec/trim/*/f2, f6, f10; codes 29/30/14, 30/30/3,
29/29/30), read over 1 us windows starting every 0.5 us, give the rejection in dB:

| corner | row | 6.0 | 7.0 | 8.0 | 9.0 | 10.0 us |
|---|---|---|---|---|---|---|
| tt | hr3 | 65.4 | 69.4 | 72.1 | 74.5 | 75.4 |
| tt | hr5 | 69.8 | 66.3 | 68.7 | 69.9 | 72.3 |
| ss_cold | hr3 | 58.2 | 58.8 | 59.9 | 60.7 | 61.5 |
| ss_cold | hr5 | 67.8 | 63.5 | 65.9 | 67.1 | 68.3 |
| ff_hot | hr3 | 60.7 | 64.2 | 66.4 | 68.6 | 69.9 |
| ff_hot | hr5 | 77.0 | 72.1 | 74.5 | 77.3 | 77.5 |

The 6 and 10 MHz residues fall steadily after the assist ends (about 6.4 us) with a time constant of a few
microseconds, while the 2 MHz gain settles by about 0.01 to 0.05 dB over the same time. A least-squares fit with a
constant and a straight line (or a cubic) beside each tone gives the same rejections within 0.1 to 1.3 dB, so the
residue is not a slow drift of the output leaking into the fit: the output at 6 and 10 MHz itself decays.

**What it means.** At 11 us the rejection is set by a start-up transient that the bench does not wait out, not by
the weight trim's steps (0.142% and 0.201% at most, row wtc_step and wto_step) or by the steady-state read-out.
The printed figures are therefore neither settled figures nor bounds of them. A start-up residue can cancel part
of the steady output, so a figure read at 11 us can lie above the settled one as well as below it (the README gives
the settled figures that were seen). ss_cold read lowest at 11 us, where its transient is slowest (mid-code
bandwidth about 21% low, time constant near 4.5 us, and the trim's bwt 3 there). A settled figure needs runs
several time constants longer, which CI's budget does not hold (ci-budget.md).

Later change: the assist now ends about 0.9 us earlier and leaves the bank within 3% of its settled amplitude at
every corner (doc/notes/gain-settling.md); long run 3 (README) measures the trim bench on that circuit.

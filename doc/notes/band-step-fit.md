# Bandwidth from the carrier step: the fit that held

The production bench reads the bandwidth from the band run: 50 mV tones at 1.5 and 2.5 MHz from the start, and the
100 mV carrier switched on at 5.5 us, 0.2 us after the assist ends. The bank is one RC pole around the carrier, so
the 2 MHz envelope rises as 1 - exp(-t/tau) and BW = 1/(pi tau). The rej500 gains come from the same run.

Two trial runs at tt with the codes of the block stage (30/29/13), 2026-12-21:
- band trial, build/work/band_tt: the band run as the bench has it (8.9 CPU-minutes for 11 us, with the production bench at tt running beside it);
- carrier trial, build/work/band0_tt: the carrier step alone, no side tones.

## What failed

**A least-squares fit of the whole record.** The first cut fitted the record over 6 to 11 us with a constant, the
steady tones and a decaying carrier, under a window with raised-cosine edges. It met its synthetic tests, but on the
carrier trial it gave 102.2 kHz over 6 to 11 us and 99.1 kHz over 7.5 to 11 us, with a residual of 9 mV against
the 100 mV carrier.

Cause: the staircase's images at 14 and 18 MHz are a seventh and a ninth of the carrier, and their envelope rises
with the carrier's. Through the window's edges they pull the decaying term. The residual was nine tenths of those
images, and the fit's answer moved with where the window started.

**Windows slid by an eighth of a period.** The next cut took the carrier's amplitude over 2 us windows (one common
period of 1.5, 2 and 2.5 MHz) slid by 62.5 ns and fitted S + B exp(-s/tau) to it. It gave 103.2 to 104.8 kHz
depending on the span, and missed tau by 2% on the synthetic record. A decaying harmonic k of the carrier adds
exp(-s/tau) exp(j (k-1) w s) to the window's amplitude, which turns from one slide to the next unless the slide is
a whole carrier period.

## Fix

The carrier's amplitude over 2 us windows, slid by whole carrier periods (meas/navpf_meas.py, step_fit). Then every
steady tone adds a constant, and everything at a harmonic of the carrier whose envelope decays with tau adds a
term in exp(-s/tau). That covers the images, the staircase's ripple and the side tones' own start-up transients,
which ring at the carrier. The fit is exact for that form. The side tones' steady amplitudes come from the same
windows, with their decaying term turning by -2 pi f per slide.

| record | 6-11 us | 6.5-11 us | 7-11 us | 7.5-11 us | 6-10 us | residual |
|---|---|---|---|---|---|---|
| carrier trial | 103.64 | 103.73 | 103.66 | 103.66 | 103.55 kHz | 0.02 mV |
| band trial | 103.60 | 103.83 | 103.81 | 103.65 | 103.36 kHz | 0.02 mV |

The side tones stay at -17.82 and -19.97 dB within 0.01 dB over the same spans, and the bandwidth moves by 0.4% at
most. The side tones change the bandwidth by under 0.1%. What is left is the circuit, not the fit.

The decaying term extrapolated back to the step is 0.96 of the steady carrier on the carrier trial, not 1: each path
takes its first charge within the first period, so the discrete rise leads the continuous one by about 0.13 us. On
the band trial it is 1.28, because the side tones' start-up transients ring at the carrier too. Neither moves tau.
The fit refuses a transient under half the steady carrier, so it never reads tau from the 1 to 3% residue that the
assist leaves.

## Against the five tones in steady state

`make long` runs the band run beside the five-tone run (1.5 MHz, 2 MHz -+62.5 kHz, 2 MHz and 2.5 MHz at 20 mV each,
44 us, read over 36 to 44 us, nine time constants after the assist) at the same codes. Long run 4 (README):

| corner | step fit | five tones | five tones, change from 28-36 us | step over five tones |
|---|---|---|---|---|
| tt | 103.60 kHz | 104.59 kHz | +0.06 kHz | -0.95% |
| ss_cold | 101.60 kHz | 102.61 kHz | +0.12 kHz | -0.98% |
| ff_hot | 100.87 kHz | 101.68 kHz | -0.41 kHz | -0.80% |

The two methods agree within 1% at every corner, inside the 2% the plan asks. The side tones pass at full amplitude
while the assist widens the band and then decay with tau, so the five-tone figure needs the long record. The old
28 us run (long run 3, doc/notes/run-history.md) read 105.1, 103.0 and 102.3 kHz over 20 to 28 us, 0.4 to 0.6 kHz
above the settled figures here; the README of that run had estimated 2 to 4 kHz.

The synthetic tests of step_fit (tests/test_meas.py) cover a step on, a step off, the carrier's harmonics and
images, an earlier ringing at the carrier before the step (as the side tones leave in the band run), a residue and
garbled records.

# Earlier runs

The README names only the runs whose figures it shows. These are the earlier runs that other notes and the review
table cite, each on a clean clone with an empty HOME unless it says otherwise, all on 2026-12-21 and on the machine
of that day's sessions.

| run | commit | when | result | what it was |
|---|---|---|---|---|
| CI run 5 | d215397 | 12:48 to 13:09, alone | exit 0, SIGNOFF FAIL on wake_settled at ss_cold (0.1115%), 20.5 min wall, 125.6 CPU-minutes | the constant-gm bias; the failure moved the wake bench to 28 us (bench-length.md) |
| CI run 6 | 5cb5198 | 13:18 to 13:50, long run 2 beside it | exit 0, SIGNOFF OPEN, 32.0 min wall, 155.9 CPU-minutes | the 28 us wake bench; every figure equal to CI run 7's |
| CI run 7 | b13c529 | 14:02 to 14:28, long run 2 beside it for 18 minutes | exit 0, SIGNOFF OPEN, 26.2 min wall, 142.2 CPU-minutes | the final circuit of the first round of corner fixes |
| CI run 8 | 7873aaf | 14:33 to 14:57 | exit 0, SIGNOFF OPEN, 23.6 min wall, 138.4 CPU-minutes | xtrtol set once in the co-simulation's include; every figure equal to CI run 7's |
| CI run 9 | 6ef8643 | 17:14 to 17:43, alone | exit 0, SIGNOFF OPEN, 28.9 min wall, 160.8 CPU-minutes | the second round of fixes (summing amplifier compensation for the crossed corners, trim cells with long shares and a segmented top, tail line at twice the current with a 1.5 us bias wait, assist through 3.5 units for 3 us) |
| CI run 10 | 54b8a7c | 21:42 to 22:19, alone | exit 2, SIGNOFF FAIL on the pending row of rej500, under which nothing failed; 37.3 min wall, 230.4 CPU-minutes | the production bench; every figure equal to CI run 12's |
| CI run 11 | 6f3afde | 22:21 to 22:58 | exit 0, SIGNOFF OPEN, 36.4 min wall, 226.8 CPU-minutes | before the review's mends to the measurement code; every figure equal to CI run 12's |
| CI run 12 | 0e90792 | 23:05 to 23:40, alone | exit 0, SIGNOFF OPEN, 35.2 min wall, 217.0 CPU-minutes (production bench 178.2) | the production bench on the kit-cell phase generator and the first summing amplifier |
| long run 1 | 2bd5ba9 | 07:03 to 08:12 | | the trim bench at the three corners outside CI (`make long`) on the first bias and the first bandwidth law |
| long run 2 | b13c529 (a clone under /tmp) | 13:20 to 14:20, CI run 6 beside it for 30 minutes | | the same on the circuit of CI run 7, sequencer co-simulated |
| long run 3 | 6ef8643 (a clone under /tmp) | 17:48 to 18:24, alone | | the same on the circuit of CI run 9 |
| long run 4 | 55f6382 (blocks of 6ef8643) | 20:37 to 21:10, the production bench's wake run at tt beside it for 4 minutes | | `make long`: the step fit and the five-tone run side by side on the circuit of CI run 12 |

## Figures of CI run 9 and long run 3

These were the README's figures until the production bench moved the gain, wake and trim rows into CI. Gain and
wake were then read at mid codes (15/32/32) in their own benches, the trim rows from the five-tone and one-tone runs
of the trim bench outside CI.

| row | figure (schematic) | run |
|---|---|---|
| gain_tt, gain | +0.084 (tt), -0.127 (ss_cold), -0.312 dB (ff_hot), mid codes | CI run 9, gain bench |
| iact | 597.4 uA | CI run 9, gain bench |
| ipd | 0.300 uA (ff_hot) | CI run 9, pd bench |
| pm_dm | 86.2 (tt), 90.2 (ss_cold), 82.5 deg (ff_hot) | CI run 9, stab bench |
| pm_cm | 80.1 (tt), 86.1 (ss_cold), 74.2 deg (ff_hot) | CI run 9, stab bench |
| wake | 7.70 (tt), 4.90 (ss_cold), 7.63 us (ff_hot), mid codes | CI run 9, wake bench |
| hr3 | 67.4 (tt), 63.2 (ss_cold), 70.6 dB (ff_hot), lower bounds | long run 3 |
| hr5 | 81.9 (tt), 68.2 (ss_cold), 70.9 dB (ff_hot), lower bounds | long run 3 |
| bw | 105.1 (tt), 103.0 (ss_cold), 102.3 kHz (ff_hot), five tones over 20 to 28 us, still falling | long run 3 |
| rej500 | 17.8 (tt), 18.0 (ss_cold), 18.0 dB (ff_hot), schematic bank | long run 3 |
| noise (stretch) | 53.7 (tt), 47.8 (ss_cold), 65.3 nV/rtHz (ff_hot) | CI run 9, noise bench |

CPU of CI run 9 by bench (one thread a run): gain 19.6 (tt), 19.5 (ss_cold), 22.9 min (ff_hot); wake 26.4, 28.6,
26.1 min; trim_mc and blk_gm_mc 6.5 and 6.4 min. Long run 3 took 15.6 to 17.0 min of wall for each 11 us run and
31 to 35 min for the 28 us five-tone run, the three corners' twelve runs at once on 8 cores.

## Figures of CI run 12 and long run 4

These were the README's figures before the lean phase generator and the summing amplifier's output-stage change
(commit 0e90792: kit-cell phase generator, output stage at 50 uA, no capacitor across Rf; trim codes 30/29/13,
30/30/4 and 29/29/27 at tt, ss_cold and ff_hot). Long run 4 (`make long`, commit 55f6382 on the same circuit,
20:37 to 21:10) compared the two bandwidth methods.

| row | figure (schematic) | run |
|---|---|---|
| gain_tt, gain | +0.041 (tt), -0.007 (ss_cold), -0.479 dB (ff_hot) | CI run 12, production bench |
| iact | 597.4 uA | CI run 12, gain bench |
| ipd | 0.300 uA (ff_hot) | CI run 12, pd bench |
| pm_dm, pm_cm | 86.2, 90.2, 82.5 deg; 80.1, 86.1, 74.2 deg | CI run 12, stab bench |
| wake | 7.30, 5.17, 9.47 us | CI run 12, production bench |
| hr3, hr5 | 67.4, 63.3, 70.6 dB; 81.8, 68.2, 70.8 dB (lower bounds) | CI run 12, production bench |
| bw | 103.6, 101.6, 100.9 kHz | CI run 12, production bench |
| rej500 | 17.86, 18.08, 18.07 dB (schematic bank) | CI run 12, production bench |
| ready_after_settle | 7.35, 9.48, 5.17 us | CI run 12, production bench |
| bw_settled | +0.05, -1.75, -0.17 kHz | CI run 12, production bench |
| hd3, hd5 of the carrier | -54.7, -48.9, -58.3 dBc; -53.3, -50.1, -52.2 dBc | CI run 12, production bench |
| noise (stretch) | 53.7, 47.8, 65.3 nV/rtHz | CI run 12, noise bench |
| bw_methods_agree | -0.95, -0.98, -0.80 % (five tones 104.59, 102.61, 101.68 kHz) | long run 4 |

## Figures of CI run 14 (schematic bank)

CI run 14: the whole `.ci/run` on a clean clone of commit 13b8334 (lean phase generator, summing amplifier's output
stage at 100 uA with 1 pF across each Rf, the bank still a schematic with estimated wire loads), 2026-12-22 03:20 to
04:01, alone on 8 cores: exit 0, SIGNOFF OPEN, 40.5 min wall and 150.9 CPU-minutes. CI run 13 (ec0a584, signoff
on all 8 cores) failed only because the phase generator's rows lacked the reason that a deck without vdd needs
(178.2 CPU-minutes). Trim codes 30/29/13, 30/30/4, 29/29/27 at tt, ss_cold and ff_hot.

| row | figure (schematic blocks and bank) | run |
|---|---|---|
| gain_tt, gain | -0.021 (tt), -0.051 (ss_cold), -0.538 dB (ff_hot) | CI run 14, production bench |
| iact, ipd | 691.0 uA (tt); 0.298 uA (ff_hot) | CI run 14 |
| wake | 7.19, 5.05, 9.47 us | CI run 14, production bench |
| hr3, hr5 | 65.9, 66.2, 71.6 dB; 74.9, 70.9, 68.9 dB (lower bounds) | CI run 14, production bench |
| bw | 103.0, 103.2, 100.4 kHz | CI run 14, production bench |
| rej500 | 17.88, 17.89, 18.11 dB (schematic bank) | CI run 14, production bench |
| ready_after_settle | 7.46, 9.60, 5.18 us | CI run 14, production bench |
| hd3, hd5 of the carrier | -65.7, -61.9, -66.8 dBc; -73.6, -65.5, -76.3 dBc | CI run 14, production bench |
| bw_methods_agree | -0.91, -1.02, -0.63 % (five tones 103.94, 104.22, 101.03 kHz) | long run 5 (commit 13b8334) |
| production bench CPU | 42.1, 41.5, 37.2 min a corner; gain bench 12.5 min | CI run 14 |

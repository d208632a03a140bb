# CI's budget and the trim bench

**What failed.** CI must finish within 180 CPU-minutes (so that it also ends within two hours on a 2-core
machine) and measure every transistor row at every corner. The trim bench alone needs 61 us of whole-circuit
simulation a corner (2, 6 and 10 MHz for 11 us each, five tones for 28 us), beside 11 us of the gain bench and 24 us
of the wake bench. Three rounds of levers have been measured so far, and the trim bench still does not fit, so it
runs outside CI (`make long`, benches/long.toml) and its rows (hr3, hr5, bw, rej500, phase_order_trim) stand in
signoff/pending with the figures of its last run.

**Cause.** The analog blocks cost under 6 CPU-seconds a simulated microsecond. The two logic blocks cost the rest,
in proportion to their device counts (sequencer 645 MOSFETs, phase generator 462): ngspice evaluates every device
at every time point, switching or not, and the phase generator's edges set about 1,700 time points and 12,500
Newton iterations a microsecond (doc/notes/sim-cost-levers.md, second round).

## The three attempts

| attempt | levers | CPU a simulated us, tt | whole CI with the trim bench (estimate) | run |
|---|---|---|---|---|
| 1 | Gm units one instance a tap, device bypass, the delay line cleared on the falling edge, kit cells with diffusion | 160 -> 86 s | about 490 CPU-min | sim-cost-levers.md, first round; CI runs 3 and 4 |
| 2 | solver settings, each alone on a profile deck: abstol and vntol, reltol, trap, chgtol, itl4, maxord | -5% to -41% | none usable alone: chgtol moves the phase edges by 0.9 ns, trap the settled gain by +0.26 dB | build/work/prof o1 to o7 |
| 3 | the sequencer co-simulated with xtrtol=7 (wake and trim), reltol=2e-3 | 51 s (co-simulated), 38 s (with reltol) | about 236 CPU-min with both | build/work/lead/v |

The third attempt's estimate uses the measured rates at tt (g_cosim_rt: 7.0 min for the 11 us gain deck; the kit-cell
gain deck with reltol=2e-3: 11.9 min) and the corner ratios of CI run 4 (ss_cold 1.16, ff_hot 1.28 times tt):
gain 41, wake 52, trim 134 and the block decks, stab, noise and pd 13 CPU-minutes. That is over the budget by about a
third even with the looser reltol, so the trim bench stays outside CI. What would close the gap is the phase
generator's share: with ideal phase lines a run costs 5.7 s/us (profile run p2), with the phase generator as kit
cells 39 s/us (p1).

## What CI holds now

With the wake bench on the co-simulated sequencer (35% less CPU a microsecond, the settled gain within 0.001 dB of
the kit-cell run) and the default tolerances, CI holds the gain bench (kit-cell sequencer, for the supply current),
the wake bench, the pd, stab and noise benches and the block decks, about 130 CPU-minutes by the rates above.

The wake bench on the co-simulated sequencer at tt (build/work/lead/wake_tt, against CI run 4): t_wake 6.354 us
(6.53), ready 14.146 us (14.15), ready margin 7.79 us (7.61), final amplitude 98.434 mV (98.486, -0.05%). The
envelopes agree within 0.07% from 6 us on; t_wake moves by 0.18 us because the envelope crosses the 1% band where
it is nearly flat (it sits between 1.1% and 0.78% low from 8.2 to 9.2 us), so an envelope change of 0.07% moves
the crossing by about a time constant times 0.07.

The trim bench at tt on the co-simulated sequencer (build/work/lead/trim_tt, against long run 1): the same codes
(29/30/14), gain at 2 MHz -0.1742 dB (-0.173), bw 103.617 kHz (103.643), rej500 17.923 dB (17.924), hr3 75.0 dB
(75.4) and hr5 72.8 dB (72.3). The rejections still rise by 1.5 to 1.9 dB a microsecond at 11 us, so they are not
settled figures and move with any small change of the transient.

## The production bench in CI: over the budget

**What failed.** With the production bench in CI (the wake, 6 MHz, 10 MHz and band runs at the chosen codes, 61 us a
corner) and the gain bench at tt only, CI run 12 took 217.0 CPU-minutes and 35.2 minutes of wall time on this
session's 8-core machine (CI runs 11 and 10, on commits 6f3afde and 54b8a7c: 226.8 and 230.4). Commit e3949c6, the last before the
production bench, took 133.3 CPU-minutes and 23.0 minutes on the same machine just before (README, CI baseline),
against 160.8 in CI run 9 on another machine.

| job (CI run 12, each ngspice run's CPU read from /proc) | CPU-minutes |
|---|---|
| production bench, tt / ss_cold / ff_hot | 58.0 / 62.7 / 57.5 |
| of which the wake run (28 us) | 22.4 / 23.7 / 22.0 |
| of which each 11 us run (6 MHz, 10 MHz, band) | 10.4 to 11.8 |
| of which the block stage | 3.5 to 3.8 |
| gain bench at tt (sequencer as kit cells, 11 us) | 18.5 |
| trim_mc and blk_gm_mc (30 samples each) | 6.3 and 6.5 |
| pd, stab, noise and block decks, three corners | 5.4 |
| ngspice in all / the whole .ci/run | 214.9 / 217.0 |

**Cause.** The production bench simulates 61 us a corner at 50 to 55 CPU-s a microsecond with the sequencer
co-simulated, which is the rate the plan measured before the phase generator is rebuilt. The plan's budget of 144
CPU-minutes (NAVPF architecture plan, section 10) assumes 20 CPU-s a microsecond. The corner ratios here are
1.08 (ss_cold) and 0.99 (ff_hot) against tt, below the plan's 1.16 and 1.28.

**What follows.** No bench was shortened to fit: the production bench runs as the plan defines it, at every corner.
The overrun stands in signoff/pending (ci_budget), and by the plan's order the lean phase generator comes before the
drawn bank. On a 2-core machine the same CI would need about 110 minutes or more of its 120, so this must be closed
before a session lands on one.

## The lean phase generator, and simulations that share a core

**What changed.** The hand-made phase generator takes 26% off a whole-circuit microsecond (42.4 against 57.7 CPU-s
on the same deck, doc/notes/sim-cost-levers.md), and the gain bench's run fell from 18.5 to 11.3 CPU-minutes
(build/work/pg/gain_tt, alone). CI run 13 (commit ec0a584, alone on 8 cores, 02:39 to 03:08) took 178.2
CPU-minutes and 28.5 minutes; it ended SIGNOFF FAIL because the phase generator's new rows lacked the reason that a
deck without vdd needs, so their bench did not run (about 4.5 CPU-minutes more).

**What else costs.** The same 11 us run costs more CPU when it shares a core. The 6 MHz run at tt took 5.8
CPU-minutes alone beside one other run (build/work/pg/ab, e1n) and 8.6 in CI run 13, where signoff ran the three
corners' production benches at once (twelve simulations) beside the gain bench on 8 cores.

| job (CI run 13, each ngspice run's CPU read from /proc) | CPU-minutes |
|---|---|
| production bench, each corner: wake run / each 11 us run / block stage | 18.2 to 18.5 / 8.5 to 8.8 / 2.2 to 2.9 |
| gain bench at tt | 15.1 |
| trim_mc and blk_gm_mc (30 samples each) | about 7.5 each |
| pd, stab, noise and block decks, three corners | about 6 |
| ngspice in all / the whole .ci/run | 176.1 / 178.2 |

**Fix.** `make test` gives signoff a quarter of the machine's cores (`signoff run -j`, 2 on 8 cores, 1 on 2), since
the production bench runs four simulations at once, and the bench runs no more simulations than it has cores. No
bench was shortened. CI run 14 (commit 13b8334, alone, 03:20 to 04:01) took 150.9 CPU-minutes and 40.5 minutes:
the production bench 42.1, 41.5 and 37.2 a corner (wake runs 15.7 to 16.4, 11 us runs 6.3 to 8.3), the gain bench
12.5, the phase generator's block deck 1.0 to 1.1 a corner. Within the budget with 16% to spare.

## The extracted bank

**What changed.** With the bank drawn, every whole-circuit run simulates its extraction (128 MIM units, 139
transistor fingers and 574 capacitors of wiring in place of the schematic's 20 estimates), and signoff/bank.toml
adds DRC, LVS, extraction and the bank's own block decks. CI run 15 (commit 286ac49, alone, 06:43 to 07:31) took
174.6 CPU-minutes and 47.7 minutes, within 180 but with 3% to spare (the plan's budget allowed 16 for the
extraction; it took about 24).

| job (CI run 15, each ngspice run's CPU read from /proc) | CI run 14 | CI run 15 |
|---|---|---|
| production bench, tt / ss_cold / ff_hot | 42.1 / 41.5 / 37.2 | 43.5 / 43.0 / 45.8 |
| of it, the wake run at ff_hot | 15.9 | 19.5 |
| gain bench at tt | 12.5 | 14.3 |
| the bank's block deck (extraction: 74 s at tt against 29 s on the schematic), three corners | about 1 | 3.6 in bank.toml, 4.0 in navpf.toml |
| signoff/bank.toml otherwise (bank_paths, gradient, DRC, LVS, extraction, fault) | - | under 1 |

**Fix.** The routing row ran the same deck on the same extraction at the same corners in both configurations; it
is now judged once, in signoff/bank.toml (commit eb39ab4). CI run 16 (07:34 to 08:17, alone) still took 176.6
CPU-minutes and 44.1 minutes: the 4 saved were lost to run-to-run spread on this machine, so CI is within 180 with
about 2% to spare. Cutting the bank deck's transient to the one instance that needs it (the two static instances
now ride along in it) is the next lever, about 5 CPU-minutes over its nine runs.

## The model and the mismatch bench

**What changed.** The model's agreement adds a second block stage to the production bench at ss_cold and ff_hot
(the five block decks at the corner's own supply and temperature) and four model runs a corner, and the mismatch
bench mc (30 samples, each with four block decks and six model runs) replaces trim_mc and blk_gm_mc. Its planted
fault reruns all 30 samples. Three levers were measured first, on this machine with `signoff sim`:

| lever | before | after | run |
|---|---|---|---|
| the production bench's bank deck: the taps deck (one static instance, AC) in place of the routing deck | 59 s at tt | 1 s | build/work/lead/bank_old, blk_tt |
| the routing deck in signoff/bank.toml with its one instance | 59 s at tt | 15 s | build/work/lead/bank_new |
| the gain bench to 7 us, iact over 6 to 7 us | 690.8 uA over 10 to 11 us (CI run 16) | 690.74 uA, 7.1 min of wall alone | build/work/lead/gain7 |
| the gm deck reads Gm+ and Gm0 in one AC run a code (quadrature drive) | 5 s at tt | 3.7 s, all 160 figures within 1e-4 | build/work/lead/gm_new |

**What failed.** CI run 17 (clean clone of 0a20fac, 17:26 to 18:34, alone but for one whole-circuit run of the
U1/U2 work in its first ten minutes) passed with every row met but took 191.4 CPU-minutes (`/usr/bin/time` over
`.ci/run`) and 67.6 minutes of wall time, over the 180.

**Cause.** Two, read from that run's folders. The transconductors' deck under signoff needed dynamic gmin stepping
at every one of its 72 operating points in half the mismatch samples and at tt, once the tail servo was in the
bias: those samples took 27 to 50 s of the deck against 7 to 12 s for the others, in the bench and again in its
fault. And the production bench ran four whole-circuit runs a corner beside the other corner's four, the block
decks and the gain bench: more simulations than cores, so each cost more CPU (the wake runs at tt and ss_cold took
1,138 and 1,089 s of wall against 838 s at ff_hot, which ran later on a quieter machine).

**Fix.** The gm deck starts the bias core and the servo near their operating point (`.nodeset`, relative to vdd),
with no gmin stepping at tt, ss_cold and ff_hot and in the samples that needed it (build/work/lead/gmns_C, mcns).
The figures agree within 1e-5 relative at tt and ff_hot. At ss_cold the largest trim steps read 0.166 and 0.163 %
in CI run 18 against 0.147 and 0.148 % in CI run 17 (limit 0.25 %): one code's operating point landed elsewhere
inside ngspice's default tolerance (reltol 1e-3), which is of the order of the 0.02 % that moved. The model's
agreement at ff_hot read 0.0894 against 0.0899 dB, and the mismatch figures moved in their third decimal. The production bench runs at most three whole-circuit runs
and two block decks at once; the wake run starts first and lasts about as long as two of the others in series, so
the bench's wall time stays near that of the wake run.

CI run 18 (clean clone of 3c681b4, 18:56 to 19:56, alone) passed with every row met and read 184.1 CPU-minutes and
59.8 minutes of wall: still 4.1 over the 180. The mismatch bench's fault took 13 minutes of wall against 23 in CI
run 17. From /proc, sampled from 12 minutes into the run: wake runs 20.3, 19.9 and 17.6 CPU-minutes (tt, ss_cold,
ff_hot) against 16.2, 15.4 and 19.5 in CI run 15, the gain bench 9.2 against 14.3, the mismatch bench at least 11.5
and its fault 5.1. The rise of the wake runs at tt and ss_cold is not traced (the repaired transconductors and bias
add devices, and the run shared the machine with two other corners' runs for part of its time). The overrun stands
in signoff/pending (ci_budget) with the levers that come next.

# NAVPF: harmonic-rejecting 8-path switched-capacitor bandpass filter at 2 MHz (SKY130 hard macro)

NAVPF cleans the 2 MHz carrier of an inductive position sensor on a sensor-interface chip. It is an 8-path
switched-capacitor bandpass filter whose three read transconductors take held taps at -45, 0 and +45 degrees
in the ratio 1 : sqrt(2) : 1, so the filter's passbands at the 3rd and 5th harmonics, where motor-drive PWM
edges land, cancel; a weight trim brings that cancellation to 50 dB. A 5-bit trim sets the 100 kHz bandwidth.
The chip duty-cycles the sensor channel, so the macro has a power-down mode and a sequenced wake-up with a
settle assist. Requirements: NAVPF specification (the locked rows are in signoff/navpf.limits.toml).

## Block diagram

```
            bwt[4:0]   assist                      wtc[5:0] wto[5:0]
               |         |                              |      |
 inp --100R--> navpf_rin (high_po, 5-bit trim) --bp--> navpf_bank          navpf_gm                 navpf_tia
 inn --100R--> (per side)                      --bn--> 2 x 8 x 34.5 pF --> Gm+ 12u+trim (path k-1) --> iop/ion --> Rf, CMFB --> outp/outn
                                                       held read taps  --> Gm0 17u+trim (path k-2)     summing      2 pF each
                                                       tap resets, eq  --> Gm- 12u      (path k-3)     nodes 0.6 V
                                                            ^ p0..p7, gap, eq
 clk16 --> navpf_seq (NAND2 on en, synchroniser, counts) --gclk--> navpf_phasegen (273 MOSFETs: one-hot ring, window, gap, drivers)
 en    --> navpf_seq --> bias_en, cmfb_en, phase_en, assist, ready
 iref (10 uA) --> navpf_bias --> vbp, vbn, vcm (0.6 V), pd
```

Blocks, one file each: `spice/navpf_rin.spice`, `navpf_bank.spice`, `navpf_gm_unit.spice`, `navpf_gm_trim.spice`,
`navpf_gm.spice` (the three taps), `navpf_tia.spice`, `navpf_bias.spice`, `navpf_phasegen.spice`, the top level
`navpf.spice`, and the sequencer `rtl/navpf_seq.sv` (synthesised by Yosys to sky130_fd_sc_hd cells and written as
a SPICE subcircuit under build/, which every whole-circuit bench simulates as transistors).

## Results

Figures of the schematic: every block as transistors, no block drawn yet, so nothing is extracted, and no model yet.
The production bench (trim) is the circuit as production leaves it: block decks at 27 C and 1.8 V, the trim codes
from them, then four whole-circuit runs at those codes with the sequencer co-simulated from its synthesised
netlist. The gain and pd benches simulate the sequencer as kit-cell transistors, for the supply currents. Runs
named below:

- **CI run 14**: the whole `.ci/run` on a clean clone of commit 13b8334 with an empty HOME and a copy of shared/
  beside it, 2026-12-22 03:20 to 04:01 (`signoff run -j 2 signoff/navpf.toml`; report in
  build/signoff/navpf/report.json of that clone): exit 0, SIGNOFF OPEN, 40.5 min wall and 150.9 CPU-minutes on 8 cores,
  alone. The figures below come from it. Commits after it change comments and documents, and one stricter
  reading of the co-simulation's time reversals (commit a95bb5e: en's whole 1 ns ramp, not its two ends), under
  which CI run 14's own logs and long run 5's pass again with the same counts; the tests pass on the last commit, and
  the production bench at tt on it (`signoff sim`, build/work/final_tt, 04:34 to 04:47) gave the same figures and
  reversal counts; the whole CI was not run again.
- **CI run 13**: the same on commit ec0a584, 02:39 to 03:08, alone: exit 2, SIGNOFF FAIL because the phase
  generator's new rows lacked the reason that a deck without vdd needs, so their bench did not run; 28.5 min wall
  and 178.2 CPU-minutes with signoff on all 8 cores. Every other figure equal to CI run 14's.
- **CI run 12**: the same on commit 0e90792 (kit-cell phase generator, the summing amplifier before the change of
  doc/notes/carrier-harmonics.md), 2026-12-21: exit 0, SIGNOFF OPEN, 35.2 min and 217.0 CPU-minutes; its figures
  and CI runs 10 and 11 are in doc/notes/run-history.md. **CI baseline**: commit e3949c6 on the same machine,
  23.0 min and 133.3 CPU-minutes.
- **block runs**: the phase generator's block deck at the seven locked and crossed corners, `signoff sim` on the
  change that built it (build/work/pg/b7_*, doc/notes/phasegen-timing.md).
- **long run 5**: `make long` on the circuit of CI run 14 (commit 13b8334 and document commits), 2026-12-22 04:03
  to 04:30, alone: the three corners' step and five-tone runs at once, the two bandwidth methods side by side.
  Long run 4 did the same on the circuit of CI run 12 (doc/notes/run-history.md).

| row (NAVPF specification) | limit | figure (schematic; no model or extraction yet) | corner | run |
|---|---|---|---|---|
| gain_tt: 2 MHz passband gain after trim | -0.5 .. +0.5 dB | -0.021 dB, met (drift -0.0003 dB over the last two 2 us windows) | tt | CI run 14, production bench |
| gain: passband gain after trim, every corner | -1 .. +1 dB | -0.021 (tt), -0.051 (ss_cold), -0.538 dB (ff_hot), met | all | CI run 14, production bench |
| iact: active current | <= 800 uA | 691.0 uA, met with 14% to spare (597.4 before the summing amplifier's output stage went to 100 uA) | tt | CI run 14, gain bench |
| ipd: power-down current, clk16 running | <= 1 uA | 0.298 uA, met | ff_hot | CI run 14, pd bench |
| pm_dm: summing amplifier, differential loop | >= 60 deg | 106.4 (tt), 113.9 (ss_cold), 98.0 deg (ff_hot), met; 94.7 deg at least at the crossed corners (doc/notes/carrier-harmonics.md) | all | CI run 14, stab bench |
| pm_cm: summing amplifier, common-mode loop | >= 45 deg | 89.6 (tt), 96.8 (ss_cold), 82.9 deg (ff_hot), met | all | CI run 14, stab bench |
| wake: enable to 1% of final amplitude | <= 25 us | 7.19 (tt), 5.05 (ss_cold), 9.47 us (ff_hot), met | all | CI run 14, production bench |
| hr3: 3rd harmonic rejection after trim | >= 50 dB | 65.9 (tt), 66.2 (ss_cold), 71.6 dB (ff_hot), met as lower bounds (still rising 1.08, 1.21 and 1.22 dB over the last microsecond, doc/notes/hr-residue.md) | all | CI run 14, production bench |
| hr5: 5th harmonic rejection after trim | >= 50 dB | 74.9 (tt), 70.9 (ss_cold), 68.9 dB (ff_hot), met as lower bounds (still rising 2.51, 1.61 and 1.80 dB) | all | CI run 14, production bench |
| bw: full 3 dB bandwidth after trim | 85 .. 115 kHz | 103.0 (tt), 103.2 (ss_cold), 100.4 kHz (ff_hot), met; from the carrier step's time constant | all | CI run 14, production bench |
| rej500: 500 kHz rejection | >= 15 dB | 17.88 (tt), 17.89 (ss_cold), 18.11 dB (ff_hot) on the schematic bank, the low side worse; the row asks for the extracted bank, not drawn yet (signoff/pending) | all | CI run 14, production bench |
| noise (stretch): input noise, estimate from .noise | <= 30 nV/rtHz | 53.7 (tt), 47.8 (ss_cold), 65.3 nV/rtHz (ff_hot), missed; set by the current sinks on the summing nodes (doc/notes/noise-contributors.md) | all | CI run 14, noise bench |
| agree, hr3_mc, hr5_mc and the stretch raw rows | | the model is not built yet | | |
| seq_bench, seq_reset, flow_* | | the logic bench, reset test and flow are not built yet | | |

The project's own rows:

| row | limit | figure (schematic) | corner | run |
|---|---|---|---|---|
| ready_after_settle: ready after the output settles (second review, C1) | >= 0 us | 7.46 (tt), 9.60 (ss_cold), 5.18 us (ff_hot), met (ready at 14.65 us after en) | all | CI run 14, production bench |
| phase_order_trim: phase-order errors over the four runs (S6) | 0 | 0 at every corner | all | CI run 14, production bench |
| phase_order_gain, phase_order_pd | 0 | 0 (gain, tt); 0 (pd, every corner) | tt; all | CI run 14 |
| gain_settled: gain change over the last two 2 us windows | -0.02 .. +0.02 dB | -0.0003 (tt), -0.0002 (ss_cold), -0.0004 dB (ff_hot), met | all | CI run 14, production bench |
| wake_settled: final amplitude change over the last two 2 us windows | -0.1 .. +0.1 % | -0.003 (tt), -0.003 (ss_cold), -0.005 % (ff_hot), met | all | CI run 14, production bench |
| bw_settled: step fit from 7.5 us against from 6 us | -2 .. +2 kHz | -0.04 (tt), -0.05 (ss_cold), +0.23 kHz (ff_hot), met | all | CI run 14, production bench |
| bw_methods_agree (make long): step fit against five tones in steady state | -2 .. +2 % | -0.91 (tt), -1.02 (ss_cold), -0.63 % (ff_hot), met (five tones: 103.94, 104.22, 101.03 kHz, settled within 0.67 kHz) | all | long run 5 |
| phasegen_*: the phase generator's non-overlap, gap, gap margins, width spread, edges, hold margin, order, overlap, idle lines and recovery (T2) | >= 2 ns, >= 0.7 ns, >= 0.6 ns each, <= 0.1 ns, <= 1 ns, >= 0, 0, 0, 0, <= 8 edges | 2.70 ns, 0.94 ns, 0.71 / 0.75 ns, 0.015 ns, 0.77 ns, 0.038 ns, 0, 0, 0, 6 edges at the worst of the seven locked and crossed corners, met | all | CI run 14 (locked corners), block runs |
| bwt_step: bandwidth trim step | <= 4 % | 3.72 % at most (tt), met with 7% to spare | all | CI run 14, blk_rin |
| wtc_step / wto_step: weight trim steps | <= 0.25 % | 0.155 % / 0.153 % at most (ss_cold), met | all | CI run 14, blk_gm |
| tap_routing: held taps (R0) | 0 errors | 0, met | all | CI run 14, blk_bank |
| bias_start: constant-gm core starts (S3) | >= 0.5 | 1.20 (ss_cold) to 2.52 (ff_hot), met | all | CI run 14, blk_bias_start |
| weight_trim_range: trim range covers every mismatch sample | >= 0 codes | 27.5 codes at least, 30 samples, met | tt | CI run 14, trim_mc |
| wtc_step_mc / wto_step_mc: weight trim steps under mismatch | <= 0.25 % | 0.189 % / 0.192 % at most over 30 samples, met with 23% to spare | tt | CI run 14, blk_gm_mc |

Trim codes chosen by the production procedure (block stage at 27 C and 1.8 V, CI run 14): wtc/wto/bwt = 30/29/13
(tt), 30/30/4 (ss_cold), 29/29/27 (ff_hot), each with a predicted bandwidth of 99.9 to 100.9 kHz.

The carrier's own harmonics at the output (wake run, last 2 us, 100 mV in, CI run 14): hd3 -65.7 (tt), -61.9
(ss_cold) and -66.8 dBc (ff_hot), hd5 -73.6, -65.5 and -76.3 dBc, against -54.7 / -48.9 / -58.3 and -53.3 / -50.1 /
-52.2 dBc in CI run 12. They came from the summing amplifier: each tap reset stops the transconductors' current
for about 2 ns, and the output stage then settled differently for each step's level. Its stage now runs at 100 uA
with 1 pF across each Rf (doc/notes/carrier-harmonics.md). Near -63 dBc and below, the figures rest on the
production bench's default tolerances: with tight ones the same circuit read -77.8 and -83.1 dBc at tt (run
A_cure_tight of that note).

The bandwidth is the time constant of the 2 MHz envelope after the carrier is switched on at 5.5 us, 0.2 us after
the assist ends, with 1.5 and 2.5 MHz tones running from the start (BW = 1/(pi tau); doc/notes/band-step-fit.md).
The same run gives the 1.5 and 2.5 MHz gains, taken against the wake run's settled 2 MHz gain as hr3 and hr5 are.
In long run 5 the five-tone steady-state run (44 us, read over 36 to 44 us) gave bandwidths 0.6 to 1.0% above the
step fit at every corner, inside the 2% the plan asks.

Every row not met, every row not measured in CI and every part not built is in signoff/pending, which CI prints.

## Set-up and the two commands

Tools the project needs, which this kind of machine provides: **`signoff`** (the project's sign-off command;
its last line is the verdict, and **only SIGNOFF PASS is signed off**), ngspice, Yosys (with read_slang), the
sky130A kit under `$PDK_ROOT`, Icarus Verilog (the sequencer's co-simulation), GNU make, and Python 3 with numpy
and pytest (installed by `.ci/run`).

    make tt      # the main job: the production bench at the typical corner, printing its codes and figures
    make test    # the tests: what .ci/run calls (pytest, then `signoff run -j N signoff/navpf.toml` with N a quarter of the cores, then the pending list)

`make` alone builds what the benches simulate: the sequencer's netlist, its co-simulation for Icarus, and a copy of
the kit cells that the project uses with junction areas on every transistor (build/kit/hd_cells.spice, included
ahead of the kit's own copies). `make long` runs what CI's budget cannot hold: the five-tone steady-state run beside
the step run at the three corners in parallel, and the sequencer's block deck (benches/long.toml, which also holds
the block mismatch decks, run with `--samples 30`). benches/crossed.toml adds the crossed corners for block decks
run outside CI. While designing, one bench at one corner:
`signoff sim signoff/navpf.toml BENCH --corner tt --out build/work/NAME`.

## Benches

| bench | what | runs per corner |
|---|---|---|
| trim (production bench) | block decks at 27 C and 1.8 V, the codes, then in parallel with the sequencer co-simulated: the wake run (carrier pattern in the bank, 2 us of power-down, en, 28 us: t_wake_us, ready_margin_us, gain_db and its drift, hd3_dbc, hd5_dbc), 6 and 10 MHz for 11 us (hr3_db, hr5_db against the wake run's gain), the band run for 11 us (bw_khz from the carrier step, rej500_db from 1.5 and 2.5 MHz), phase_errors over all four, and the co-simulation's time reversals of each run, judged (doc/notes/cosim-time-reversal.md) | 4 whole-circuit |
| gain | whole circuit, mid codes, 100 mV at 2 MHz, 11 us, the sequencer as kit cells: iact_ua, phase_errors (tt only) | 1 |
| pd | en low, clk16 running with 1 ns edges: ipd_ua (ff_hot), phase_errors | 1 short |
| stab | AC loop gains of the summing amplifier (Middlebrook's double injection), biased by navpf_bias, real loads | AC |
| noise | estimate from .noise (Rin term x 1.053, Gm and TIA referred by the passband gain): vn_nv | AC |
| blk_* | block decks: what the design review's fixes rest on (R0, R1, R2, R5, R6, S4, T2, T3); signoff runs only those with a row (blk_rin, blk_gm, blk_bank, blk_bias_start, blk_phasegen), the others are design decks | small |
| trim_mc | 30 mismatch samples at tt: each sample's transconductors and bank at 27 C and 1.8 V, the weight codes by the trim procedure: weight_margin_codes | 30 short |
| blk_gm_mc | 30 mismatch samples at tt: each tap from separate units, gm over every trim code: the largest trim steps | 30 short |
| band5 (make long) | the production bench's block stage and band run beside the five tones in steady state (44 us): bw_steady_khz, bw_agree_pct | 2 whole-circuit |
| blk_seq (make long) | the sequencer as kit cells: the enables' times | 1 |

Figures are read from the simulator's own points (an exact integral of the piecewise-linear record), over the last
window, with the change from the window before printed beside each.

### CPU time (design review R9, S5, T1)

A whole-circuit run costs about 33 CPU-s a simulated microsecond on one thread, alone on its core (build/work/pg/ab,
the 6 MHz run at tt), with the sequencer co-simulated and the lean phase generator (production bench; 42.4 against
57.7 with the kit-cell generator, on the same deck and at the same time), and about 68 with the sequencer as kit
cells (gain bench, CI run 14). Ideal phase lines alone would cost 13; the plan's target of 20 is missed
(signoff/pending, sim_cost; doc/notes/sim-cost-levers.md). A simulation that shares its core costs more CPU, so
`make test` gives signoff a quarter of the cores and the production bench runs at most one simulation a core
(doc/notes/ci-budget.md).

| bench | simulated | CPU on one thread | run |
|---|---|---|---|
| trim, whole corner (production bench) | 61 us | 42.1 (tt), 41.5 (ss_cold), 37.2 min (ff_hot) | CI run 14 |
| trim: wake run | 28 us | 16.4, 15.7, 15.9 min | CI run 14 |
| trim: 6 MHz, 10 MHz and band runs | 11 us each | 6.3 to 8.3 min each (5.8 alone, build/work/pg/ab) | CI run 14 |
| trim: block stage | - | 1.3 to 1.7 min | CI run 14 |
| gain (kit-cell sequencer, tt) | 11 us | 12.5 min | CI run 14 |
| trim_mc, blk_gm_mc (30 samples each) | - | 4.5 and 3.8 min (short runs, read from /proc once a second, so at least these) | CI run 14 |
| blk_phasegen (rows phasegen_*) | 4.7 us | 1.0 to 1.1 min a corner | CI run 14 |
| pd, stab, noise and the other block decks | - | 3.4 min over the three corners | CI run 14 |
| band5 (make long): step run and five tones | 11 + 44 us | 27 min wall over the three corners at once (CPU not read; 116 CPU-minutes and 32 min in long run 4, kit-cell generator) | long run 5 |
| whole CI (`.ci/run`) | | 40.5 min wall and 150.9 CPU-minutes on 8 cores with signoff on 2 of them (CI run 13, all 8: 28.5 min and 178.2, without the phase generator's rows); CI run 12, kit-cell phase generator: 35.2 min and 217.0 | CI runs 14, 13 and 12 |

The CPU of each ngspice run was read from /proc while CI ran. Each bench's `minutes` in signoff/navpf.toml covers its
slowest corner with room for a loaded machine: trim 150, gain 40. CI is within its budget of 180 CPU-minutes
with 16% to spare (150.9). On a 2-core machine `make test` runs one bench at a time and the production bench two
simulations at once; at this CPU it needs about 80 minutes of CI's 120, an estimate from the CPU, not a run.

## Where things are

- `spice/` blocks; `rtl/` the sequencer; `benches/` decks, the production bench (`trim.py`, whose wake run is
  `wake.sp`), the weight-trim coverage command (`mc_blocks.py`) and the post-processing; `benches/include/` the
  whole-circuit fixture and the sequencer's two forms (kit-cell transistors for the benches that measure supply
  current, the co-simulation for the production bench); `meas/` the measurement code with its tests in `tests/`;
  `tools/v2spice.py` the netlister from Yosys's Verilog to SPICE, `tools/kitcells.py` the kit-cell copy with
  junction areas.
- `signoff/navpf.toml` the configuration (benches, cells, the project's own rows), `signoff/navpf.limits.toml`
  the locked limits (an unchanged copy), `signoff/pending` every row not met or not measured in CI and every part
  not built yet; `benches/long.toml` the benches outside CI; `benches/crossed.toml` the crossed corners.
- `doc/design_review.rst` the review table; `doc/notes/` one note per design failure met, with cause and fix, and
  the earlier runs (doc/notes/run-history.md).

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

- **CI run 12**: the whole `.ci/run` on a clean clone of commit 0e90792 with an empty HOME and a copy of shared/
  beside it, 2026-12-21 23:05 to 23:40 (`signoff run signoff/navpf.toml`; report in build/signoff/navpf/report.json
  of that clone): exit 0, SIGNOFF OPEN, 35.2 min wall and 217.0 CPU-minutes on 8 cores, alone. The figures below
  come from it. Commits after it change documents and the wording of signoff/pending only.
- **CI run 11**: the same on commit 6f3afde, 22:21 to 22:58, before the review's mends to the measurement code:
  exit 0, SIGNOFF OPEN, 36.4 min wall and 226.8 CPU-minutes; every figure equal to CI run 12's.
- **CI run 10**: the same on commit 54b8a7c, 21:42 to 22:19, alone: exit 2, SIGNOFF FAIL on one item, the pending
  row of rej500, under which nothing failed (rej500 is met on the schematic bank, so the drawn bank's pending row
  now carries it); 37.3 min wall and 230.4 CPU-minutes. Every figure equal to CI run 12's.
- **CI baseline**: the same on commit e3949c6 (the last before the production bench, with the lock it was made
  for), on the same machine just before, 21:19 to 21:42, alone: exit 0, SIGNOFF OPEN, 23.0 min wall and 133.3
  CPU-minutes. Its worst figures equal CI run 9's (doc/notes/run-history.md).
- **long run 4**: `make long` on the circuit of CI run 12 (blocks unchanged since commit 6ef8643) with the bench code
  of commit 55f6382, 2026-12-21 20:37 to 21:10,
  the three corners' step and five-tone runs at once on 8 cores, with the production bench's wake run at tt beside
  them for their first 4 minutes: the two bandwidth methods side by side.

| row (NAVPF specification) | limit | figure (schematic; no model or extraction yet) | corner | run |
|---|---|---|---|---|
| gain_tt: 2 MHz passband gain after trim | -0.5 .. +0.5 dB | +0.041 dB, met (drift -0.0002 dB over the last two 2 us windows) | tt | CI run 12, production bench |
| gain: passband gain after trim, every corner | -1 .. +1 dB | +0.041 (tt), -0.007 (ss_cold), -0.479 dB (ff_hot), met | all | CI run 12, production bench |
| iact: active current | <= 800 uA | 597.4 uA, met with 25% to spare | tt | CI run 12, gain bench |
| ipd: power-down current, clk16 running | <= 1 uA | 0.300 uA, met | ff_hot | CI run 12, pd bench |
| pm_dm: summing amplifier, differential loop | >= 60 deg | 86.2 (tt), 90.2 (ss_cold), 82.5 deg (ff_hot), met; 71.2 deg at least at the crossed corners (doc/notes/crossed-corners.md) | all | CI run 12, stab bench |
| pm_cm: summing amplifier, common-mode loop | >= 45 deg | 80.1 (tt), 86.1 (ss_cold), 74.2 deg (ff_hot), met | all | CI run 12, stab bench |
| wake: enable to 1% of final amplitude | <= 25 us | 7.30 (tt), 5.17 (ss_cold), 9.47 us (ff_hot), met | all | CI run 12, production bench |
| hr3: 3rd harmonic rejection after trim | >= 50 dB | 67.4 (tt), 63.3 (ss_cold), 70.6 dB (ff_hot), met as lower bounds (still rising 2.25, 0.10 and 0.42 dB over the last microsecond, doc/notes/hr-residue.md) | all | CI run 12, production bench |
| hr5: 5th harmonic rejection after trim | >= 50 dB | 81.8 (tt), 68.2 (ss_cold), 70.8 dB (ff_hot), met as lower bounds (still rising 5.02, 0.85 and 2.37 dB) | all | CI run 12, production bench |
| bw: full 3 dB bandwidth after trim | 85 .. 115 kHz | 103.6 (tt), 101.6 (ss_cold), 100.9 kHz (ff_hot), met; from the carrier step's time constant | all | CI run 12, production bench |
| rej500: 500 kHz rejection | >= 15 dB | 17.86 (tt), 18.08 (ss_cold), 18.07 dB (ff_hot) on the schematic bank, the low side worse; the row asks for the extracted bank, not drawn yet (signoff/pending) | all | CI run 12, production bench |
| noise (stretch): input noise, estimate from .noise | <= 30 nV/rtHz | 53.7 (tt), 47.8 (ss_cold), 65.3 nV/rtHz (ff_hot), missed; set by the current sinks on the summing nodes (doc/notes/noise-contributors.md) | all | CI run 12, noise bench |
| agree, hr3_mc, hr5_mc and the stretch raw rows | | the model is not built yet | | |
| seq_bench, seq_reset, flow_* | | the logic bench, reset test and flow are not built yet | | |

The project's own rows:

| row | limit | figure (schematic) | corner | run |
|---|---|---|---|---|
| ready_after_settle: ready after the output settles (second review, C1) | >= 0 us | 7.35 (tt), 9.48 (ss_cold), 5.17 us (ff_hot), met (ready at 14.65 us after en) | all | CI run 12, production bench |
| phase_order_trim: phase-order errors over the four runs (S6) | 0 | 0 at every corner | all | CI run 12, production bench |
| phase_order_gain, phase_order_pd | 0 | 0 (gain, tt); 0 (pd, every corner) | tt; all | CI run 12 |
| gain_settled: gain change over the last two 2 us windows | -0.02 .. +0.02 dB | -0.0002 (tt), +0.0003 (ss_cold), -0.0006 dB (ff_hot), met | all | CI run 12, production bench |
| wake_settled: final amplitude change over the last two 2 us windows | -0.1 .. +0.1 % | -0.003 (tt), +0.004 (ss_cold), -0.007 % (ff_hot), met | all | CI run 12, production bench |
| bw_settled: step fit from 7.5 us against from 6 us | -2 .. +2 kHz | +0.05 (tt), -1.75 (ss_cold), -0.17 kHz (ff_hot), met; ss_cold with 12% to spare | all | CI run 12, production bench |
| bw_methods_agree (make long): step fit against five tones in steady state | -2 .. +2 % | -0.95 (tt), -0.98 (ss_cold), -0.80 % (ff_hot), met (five tones: 104.59, 102.61, 101.68 kHz, settled within 0.41 kHz) | all | long run 4 |
| bwt_step: bandwidth trim step | <= 4 % | 3.72 % at most (tt), met with 7% to spare | all | CI run 12, blk_rin |
| wtc_step / wto_step: weight trim steps | <= 0.25 % | 0.155 % / 0.153 % at most (ss_cold), met | all | CI run 12, blk_gm |
| tap_routing: held taps (R0) | 0 errors | 0, met | all | CI run 12, blk_bank |
| bias_start: constant-gm core starts (S3) | >= 0.5 | 1.20 (ss_cold) to 2.52 (ff_hot), met | all | CI run 12, blk_bias_start |
| weight_trim_range: trim range covers every mismatch sample | >= 0 codes | 27.5 codes at least, 30 samples, met | tt | CI run 12, trim_mc |
| wtc_step_mc / wto_step_mc: weight trim steps under mismatch | <= 0.25 % | 0.189 % / 0.192 % at most over 30 samples, met with 23% to spare | tt | CI run 12, blk_gm_mc |

Trim codes chosen by the production procedure (block stage at 27 C and 1.8 V, CI run 12): wtc/wto/bwt = 30/29/13
(tt), 30/30/4 (ss_cold), 29/29/27 (ff_hot), each with a predicted bandwidth of 100.0 to 101.1 kHz.

The carrier's own harmonics at the output (wake run, last 2 us, 100 mV in, CI run 13): hd3 HD3TT (tt), HD3SS
(ss_cold) and HD3FF dBc (ff_hot), hd5 HD5TT, HD5SS and HD5FF dBc, against -54.7 / -48.9 / -58.3 and -53.3 / -50.1 /
-52.2 dBc in CI run 12. They came from the summing amplifier: each tap reset stops the transconductors' current
for about 2 ns, and the output stage then settled differently for each step's level. Its stage now runs at 100 uA
with 1 pF across each Rf (doc/notes/carrier-harmonics.md). Near -63 dBc and below, the figures rest on the
production bench's default tolerances: with tight ones the same circuit read -77.8 and -83.1 dBc at tt (run
A_cure_tight of that note).

The bandwidth is the time constant of the 2 MHz envelope after the carrier is switched on at 5.5 us, 0.2 us after
the assist ends, with 1.5 and 2.5 MHz tones running from the start (BW = 1/(pi tau); doc/notes/band-step-fit.md).
The same run gives the 1.5 and 2.5 MHz gains, taken against the wake run's settled 2 MHz gain as hr3 and hr5 are.
In long run 4 the five-tone steady-state run (44 us, read over 36 to 44 us) gave bandwidths 0.8 to 1.0% above the
step fit at every corner, inside the 2% the plan asks.

Every row not met, every row not measured in CI and every part not built is in signoff/pending, which CI prints.

## Set-up and the two commands

Tools the project needs, which this kind of machine provides: **`signoff`** (the project's sign-off command;
its last line is the verdict, and **only SIGNOFF PASS is signed off**), ngspice, Yosys (with read_slang), the
sky130A kit under `$PDK_ROOT`, Icarus Verilog (the sequencer's co-simulation), GNU make, and Python 3 with numpy
and pytest (installed by `.ci/run`).

    make tt      # the main job: the production bench at the typical corner, printing its codes and figures
    make test    # the tests: what .ci/run calls (pytest, then `signoff run signoff/navpf.toml`, then the pending list)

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
| trim (production bench) | block decks at 27 C and 1.8 V, the codes, then in parallel with the sequencer co-simulated: the wake run (carrier pattern in the bank, 2 us of power-down, en, 28 us: t_wake_us, ready_margin_us, gain_db and its drift, hd3_dbc, hd5_dbc), 6 and 10 MHz for 11 us (hr3_db, hr5_db against the wake run's gain), the band run for 11 us (bw_khz from the carrier step, rej500_db from 1.5 and 2.5 MHz), phase_errors over all four | 4 whole-circuit |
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

With the phases running, a whole-circuit run costs 50 to 55 CPU-s a simulated microsecond on one thread with the
sequencer co-simulated (production bench) and about 100 with it as kit cells (gain bench, beside the rest of CI); the analog blocks alone
would cost under 6. The logic's device count sets it (doc/notes/sim-cost-levers.md, doc/notes/ci-budget.md).

| bench | simulated | CPU on one thread | run |
|---|---|---|---|
| trim, whole corner (production bench) | 61 us | 58.0 (tt), 62.7 (ss_cold), 57.5 min (ff_hot) | CI run 12 |
| trim: wake run | 28 us | 22.4, 23.7, 22.0 min | CI run 12 |
| trim: 6 MHz, 10 MHz and band runs | 11 us each | 10.4 to 11.8 min each | CI run 12 |
| trim: block stage | - | 3.5 to 3.8 min | CI run 12 |
| gain (kit-cell sequencer, tt) | 11 us | 18.5 min | CI run 12 |
| trim_mc, blk_gm_mc (30 samples each) | - | 6.3 and 6.5 min | CI run 12 |
| pd, stab, noise and block decks | - | 5.4 min over the three corners | CI run 12 |
| band5 (make long): step run and five tones | 11 + 44 us | 116 CPU-minutes over the three corners, 32 min wall | long run 4 |
| whole CI (`.ci/run`) | | 35.2 min wall and 217.0 CPU-minutes on 8 cores (226.8 and 230.4 in CI runs 11 and 10); commit e3949c6 on the same machine: 23.0 min and 133.3 CPU-minutes | CI runs 12, 11 and 10, CI baseline |

The CPU of each ngspice run was read from /proc while CI ran. Each bench's `minutes` in signoff/navpf.toml covers its
slowest corner with room for a loaded machine: trim 150, gain 40. **CI is over its budget of 180 CPU-minutes**:
the production bench alone takes 178.2 (signoff/pending, ci_budget). By the NAVPF architecture plan (section 10) the
lean phase generator, aimed at 20 CPU-s a simulated microsecond, comes next. On a 2-core machine this CI would need
about 110 minutes or more of CI's 120.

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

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
 clk16 --> navpf_seq (NAND2 on en, synchroniser, counts) --gclk--> navpf_phasegen (one-hot ring, non-overlap, gap)
 en    --> navpf_seq --> bias_en, cmfb_en, phase_en, assist, ready
 iref (10 uA) --> navpf_bias --> vbp, vbn, vcm (0.6 V), pd
```

Blocks, one file each: `spice/navpf_rin.spice`, `navpf_bank.spice`, `navpf_gm_unit.spice`, `navpf_gm_trim.spice`,
`navpf_gm.spice` (the three taps), `navpf_tia.spice`, `navpf_bias.spice`, `navpf_phasegen.spice`, the top level
`navpf.spice`, and the sequencer `rtl/navpf_seq.sv` (synthesised by Yosys to sky130_fd_sc_hd cells and written as
a SPICE subcircuit under build/, which every whole-circuit bench simulates as transistors).

## Results

Figures of the schematic: every block as transistors, the sequencer as kit-cell transistors in the benches that
measure supply current and co-simulated from its synthesised netlist in the wake bench, no block drawn yet, so
nothing is extracted, and no model yet. Runs named below:

- **CI run 9**: the whole `.ci/run` on a clean clone of commit 6ef8643 with an empty HOME, 2026-12-21 17:14 to
  17:43 (`signoff run signoff/navpf.toml`; report in build/signoff/navpf/report.json of that clone): exit 0,
  SIGNOFF OPEN, 28.9 min wall and 160.8 CPU-minutes on 8 cores, alone. The figures below come from it. Its circuit
  has the second round of fixes: the summing amplifier's compensation for the crossed corners, the trim cells with
  long shares and a segmented top, the tail line at twice the current with a 1.5 us bias wait, and the assist
  through 3.5 units for 3 us. Commits after it change documents and the wording of signoff/pending only.
- **CI run 8**: the same on commit 7873aaf, 14:33 to 14:57: exit 0, SIGNOFF OPEN, 23.6 min wall and 138.4
  CPU-minutes, on the circuit before the second round of fixes (every figure equal to CI run 7's).
- **CI run 7**: the same on commit b13c529, 14:02 to 14:28: 26.2 min wall and 142.2 CPU-minutes, with long run 2's
  five-tone runs beside it for its first 18 minutes.
- **CI run 6**: the same on commit 5cb5198, 13:18 to 13:50, with long run 2 beside it throughout: every figure equal
  to CI run 7's, 32.0 min wall and 155.9 CPU-minutes.
- **CI run 5**: the same on commit d215397, 12:48 to 13:09, alone: every figure equal to CI run 7's except the wake
  bench's (then 24 us long), and SIGNOFF FAIL on wake_settled at ss_cold (0.1115%), which moved the wake bench to
  28 us (doc/notes/bench-length.md); 20.5 min wall and 125.6 CPU-minutes.
- **long run 1**: the trim bench at the three corners outside CI (`make long`), 2026-12-21 07:03 to 08:12, on the
  circuit of commit 2bd5ba9: the first bias (before the constant-gm core) and the first bandwidth law.
- **long run 2**: the same on the circuit of CI run 7 (commit b13c529, a clone under /tmp), 2026-12-21 13:20 to
  14:20, the sequencer co-simulated, with CI run 6 running beside it for its first 30 minutes.
- **long run 3**: the same on the circuit of CI run 9 (commit 6ef8643, a clone under /tmp), 2026-12-21 17:48 to
  18:24, alone. The trim rows below come from it.

| row (NAVPF specification) | limit | figure (schematic; no model or extraction yet) | corner | run |
|---|---|---|---|---|
| gain_tt: 2 MHz passband gain, mid codes | -0.5 .. +0.5 dB | +0.084 dB, met (drift -0.011 dB) | tt | CI run 9, gain bench |
| gain: passband gain at every corner | -1 .. +1 dB | -0.127 (ss_cold), +0.084 (tt), -0.312 dB (ff_hot), met | all | CI run 9, gain bench |
| iact: active current | <= 800 uA | 597.4 uA, met with 25% to spare | tt | CI run 9, gain bench |
| ipd: power-down current, clk16 running | <= 1 uA | 0.300 uA, met | ff_hot | CI run 9, pd bench |
| pm_dm: summing amplifier, differential loop | >= 60 deg | 86.2 (tt), 90.2 (ss_cold), 82.5 deg (ff_hot), met; 71.2 deg at least at the crossed corners (below) | all | CI run 9, stab bench |
| pm_cm: summing amplifier, common-mode loop | >= 45 deg | 80.1 (tt), 86.1 (ss_cold), 74.2 deg (ff_hot), met | all | CI run 9, stab bench |
| wake: enable to 1% of final amplitude | <= 25 us | 7.70 (tt), 4.90 (ss_cold), 7.63 us (ff_hot), met | all | CI run 9, wake bench |
| hr3: 3rd harmonic rejection after trim | >= 50 dB | 67.4 (tt), 63.2 (ss_cold), 70.6 dB (ff_hot), met outside CI as lower bounds (still rising 0.1 to 2.2 dB from the window before) | all | long run 3 |
| hr5: 5th harmonic rejection after trim | >= 50 dB | 81.9 (tt), 68.2 (ss_cold), 70.9 dB (ff_hot), met outside CI as lower bounds (still rising 0.9 to 5.0 dB) | all | long run 3 |
| bw: full 3 dB bandwidth after trim | 85 .. 115 kHz | 105.1 (tt), 103.0 (ss_cold), 102.3 kHz (ff_hot), met outside CI; still falling, by about 2 to 4 kHz more (below) | all | long run 3 |
| rej500: 500 kHz rejection | >= 15 dB | 17.8 (tt), 18.0 (ss_cold), 18.0 dB (ff_hot) on the schematic bank, met outside CI with 19% to spare, still rising; the row asks for the extracted bank, not drawn yet | all | long run 3 |
| noise (stretch): input noise, estimate from .noise | <= 30 nV/rtHz | 53.7 (tt), 47.8 (ss_cold), 65.3 nV/rtHz (ff_hot), missed; set by the current sinks on the summing nodes (doc/notes/noise-contributors.md) | all | CI run 9, noise bench |
| agree, hr3_mc, hr5_mc and the stretch raw rows | | the model is not built yet | | |
| seq_bench, seq_reset, flow_* | | the logic bench, reset test and flow are not built yet | | |

The project's own rows:

| row | limit | figure (schematic) | corner | run |
|---|---|---|---|---|
| ready_after_settle: ready after the output settles (second review, C1) | >= 0 us | 6.95 (tt), 9.74 (ss_cold), 7.02 us (ff_hot), met (ready at 14.65 us after en) | all | CI run 9, wake bench |
| phase_order_gain, _wake, _pd: phase-order errors (S6) | 0 | 0 at every corner | all | CI run 9 |
| phase_order_trim | 0 | 0 at every corner | all | long run 3 |
| gain_settled: gain change over the last two 1 us windows | -0.02 .. +0.02 dB | -0.011 (tt), +0.006 (ss_cold), -0.013 dB (ff_hot), met; ff_hot with 37% to spare | all | CI run 9, gain bench |
| wake_settled: final amplitude change over the last two 2 us windows | -0.1 .. +0.1 % | -0.005 (tt), 0.008 (ss_cold), -0.001 % (ff_hot), met | all | CI run 9, wake bench |
| bwt_step: bandwidth trim step | <= 4 % | 3.72 % at most (tt), **met with 7% to spare** | all | CI run 9, blk_rin |
| wtc_step / wto_step: weight trim steps | <= 0.25 % | 0.155 % / 0.153 % at most (ss_cold), met | all | CI run 9, blk_gm |
| tap_routing: held taps (R0) | 0 errors | 0, met | all | CI run 9, blk_bank |
| bias_start: constant-gm core starts (S3) | >= 0.5 | 1.20 (ss_cold) to 2.52 (ff_hot), met | all | CI run 9, blk_bias_start |
| weight_trim_range: trim range covers every mismatch sample | >= 0 codes | 27.5 codes at least, 30 samples, met | tt | CI run 9, trim_mc |
| wtc_step_mc / wto_step_mc: weight trim steps under mismatch | <= 0.25 % | 0.189 % / 0.192 % at most over 30 samples, met with 23% to spare | tt | CI run 9, blk_gm_mc |

Trim codes chosen by the production procedure (block stage at 27 C and 1.8 V, long run 3): wtc/wto/bwt = 30/29/13
(tt), 30/30/4 (ss_cold), 29/29/27 (ff_hot). The bandwidth law puts 100 kHz at codes 13 (tt), 4 (ss_cold) and 27
(ff_hot), and 26 and 5 at the crossed passive corners (doc/notes/rin-trim-range.md). The harmonic residues are still
falling at 11 us, so the rejections are lower bounds of the settled figures (doc/notes/hr-residue.md). The five-tone
run's bandwidth moved by -30 to -48 kHz from its 12 to 20 us window to its 20 to 28 us one: the side tones, passed
at full amplitude while the assist widens the band, decay with the bandwidth's time constant of about 3 us, so about
2 to 4 kHz of that decay is still in the last window (an estimate from the two windows, assuming one time constant),
and the settled bandwidths lie that much below the figures above. Against long run 2, HR3 at tt fell from 74.3 to
67.4 dB with the new trim cells; the cause was not traced.

Crossed corners (outside CI, benches/crossed.toml, doc/notes/crossed-corners.md): every block works at the four
crossings, and pm_dm holds there with 71.2 deg at least (ss_cold_rclow; build/work/lead/s4_*, on the blocks of CI
run 9). At the fast corners the trim cells' shares run in triode with their drains on the summing nodes, which
keeps the division by share count (the steps stay uniform).

Every row not met, every row not measured in CI and every part not built is in signoff/pending, which CI prints.

## Set-up and the two commands

Tools the project needs, which this kind of machine provides: **`signoff`** (the project's sign-off command;
its last line is the verdict, and **only SIGNOFF PASS is signed off**), ngspice, Yosys (with read_slang), the
sky130A kit under `$PDK_ROOT`, Icarus Verilog (the sequencer's co-simulation), GNU make, and Python 3 with numpy
and pytest (installed by `.ci/run`).

    make tt      # the main job: the whole circuit at the typical corner (gain bench), printing its figures
    make test    # the tests: what .ci/run calls (pytest, then `signoff run signoff/navpf.toml`, then the pending list)

`make` alone builds what the benches simulate: the sequencer's netlist, its co-simulation for Icarus, and a copy of
the kit cells that the project uses with junction areas on every transistor (build/kit/hd_cells.spice, included
ahead of the kit's own copies). `make long` runs the benches that CI's budget cannot hold: the trim bench at the
three corners in parallel and the sequencer's block deck (benches/long.toml, which also holds the block mismatch
decks, run with `--samples 30`). benches/crossed.toml adds the crossed corners for block decks run outside CI. While designing, one bench at one corner:
`signoff sim signoff/navpf.toml BENCH --corner tt --out build/work/NAME`.

## Benches

| bench | what | runs per corner |
|---|---|---|
| gain | whole circuit, mid codes, 100 mV at 2 MHz, 11 us, the sequencer as kit cells: gain_db and its drift, iact_ua, hd3_dbc, hd5_dbc, phase_errors | 1 |
| wake | carrier pattern in the bank, power-down of 2 us, en high, 28 us, the sequencer co-simulated: t_wake_us, t_ready_us, ready_margin_us, final amplitude and its drift, phase_errors | 1 |
| pd | en low, clk16 running with 1 ns edges: ipd_ua (ff_hot), phase_errors | 1 short |
| stab | AC loop gains of the summing amplifier (Middlebrook's double injection), biased by navpf_bias, real loads | AC |
| noise | estimate from .noise (Rin term x 1.053, Gm and TIA referred by the passband gain): vn_nv | AC |
| blk_* | block decks: what the design review's fixes rest on (R0, R1, R2, R5, R6, S4); signoff runs only those with a row (blk_rin, blk_gm, blk_bank), the others are design decks | small |
| trim (make long) | block decks at 27 C and 1.8 V, the codes, then 2, 6 and 10 MHz (11 us each) and five tones (28 us) in parallel, the sequencer co-simulated: hr3_db, hr5_db, bw_khz, rej500_db, each with its drift, phase_errors | 4 whole-circuit |
| trim_mc | 30 mismatch samples at tt: each sample's transconductors and bank at 27 C and 1.8 V, the weight codes by the trim procedure: weight_margin_codes | 30 short |
| blk_gm_mc | 30 mismatch samples at tt: each tap from separate units, gm over every trim code: the largest trim steps | 30 short |
| blk_seq (make long) | the sequencer as kit cells: the enables' times | 1 |

Figures are read from the simulator's own points (an exact integral of the piecewise-linear record), over the last
window, with the change from the window before printed beside each.

### CPU time (design review R9, S5)

With the phases running, a whole-circuit run costs about 85 s of CPU a simulated microsecond on one thread with
the sequencer as kit cells and about 50 s with it co-simulated (`set xtrtol=7`); the analog blocks alone would
cost under 6 s. The logic's device count sets it (doc/notes/sim-cost-levers.md, doc/notes/ci-budget.md).

| bench | simulated | CPU on one thread | run |
|---|---|---|---|
| gain (kit-cell sequencer) | 11 us | 19.6 min (tt), 19.5 (ss_cold), 22.9 (ff_hot) | CI run 9 |
| wake (co-simulated sequencer) | 28 us | 26.4 (tt), 28.6 (ss_cold), 26.1 min (ff_hot) | CI run 9 |
| trim_mc, blk_gm_mc (30 samples each) | - | 6.5 and 6.4 min | CI run 9 |
| block decks, stab, noise, pd | - | about 4 min over the three corners | CI run 5 |
| trim: block stage and four whole-circuit runs (co-simulated sequencer) | 61 us | 15.6 to 17.0 min (wall) for each 11 us run and 31 to 35 min for the 28 us run, the three corners' twelve runs at once on 8 cores | long run 3 |
| whole CI (`.ci/run`) | | 28.9 min wall and 160.8 CPU-minutes on 8 cores; 23.6 min and 138.4 CPU-minutes on the circuit before the second round of fixes | CI runs 9 and 8 |

Each bench's `minutes` in signoff/navpf.toml covers its slowest corner with room for a loaded machine: gain 40,
wake 60. On a 2-core machine CI takes about half its CPU time in wall time. The trim bench stays outside CI: with
every lever that keeps the figures it would take CI to about 236 CPU-minutes (three recorded attempts,
doc/notes/ci-budget.md, on the circuit of CI run 8). The circuit of CI run 9 costs more: the wake bench took 26 to
29 minutes a corner against 22 to 23 in CI run 8, and the gain bench 1 to 2 minutes more; which change of the
second round adds the time points was not measured.

## Where things are

- `spice/` blocks; `rtl/` the sequencer; `benches/` decks, the trim command, the weight-trim coverage command
  (`mc_blocks.py`) and the post-processing; `benches/include/` the whole-circuit fixture and the sequencer's two
  forms (kit-cell transistors for the benches that measure supply current, the co-simulation for the wake and
  trim benches); `meas/` the measurement code with its tests in `tests/`;
  `tools/v2spice.py` the netlister from Yosys's Verilog to SPICE, `tools/kitcells.py` the kit-cell copy with
  junction areas.
- `signoff/navpf.toml` the configuration (benches, cells, the project's own rows), `signoff/navpf.limits.toml`
  the locked limits (an unchanged copy), `signoff/pending` every row not met or not measured in CI and every part
  not built yet; `benches/long.toml` the benches outside CI; `benches/crossed.toml` the crossed corners.
- `doc/design_review.rst` the review table; `doc/notes/` one note per design failure met, with cause and fix.

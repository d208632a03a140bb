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

Figures of the schematic: every block as transistors, no block drawn yet, so nothing is extracted, and no model yet.
The production bench (trim) is the circuit as production leaves it: block decks at 27 C and 1.8 V, the trim codes
from them, then four whole-circuit runs at those codes with the sequencer co-simulated from its synthesised
netlist. The gain and pd benches simulate the sequencer as kit-cell transistors, for the supply currents. Runs
named below:

- **CI run 10**: the whole `.ci/run` on a clean clone of commit 54b8a7c with an empty HOME, 2026-12-21 «CI10_TIME»
  (`signoff run signoff/navpf.toml`; report in build/signoff/navpf/report.json of that clone): exit «CI10_EXIT»,
  «CI10_VERDICT», «CI10_WALL» min wall and «CI10_CPU» CPU-minutes on 8 cores, alone. The figures below come from it.
- **CI baseline**: the same on commit e3949c6 (the last before the production bench, with the lock it was made
  for), on the same machine just before, 21:19 to 21:42, alone: exit 0, SIGNOFF OPEN, 23.0 min wall and 133.3
  CPU-minutes. Its figures equal CI run 9's (doc/notes/run-history.md).
- **long run 4**: `make long` on the circuit of CI run 10 (blocks unchanged since commit 6ef8643) with the bench code
  of commit 55f6382, 2026-12-21 20:37 to 21:10,
  the three corners' step and five-tone runs at once on 8 cores, with the production bench's wake run at tt beside
  them for their first 4 minutes: the two bandwidth methods side by side.

| row (NAVPF specification) | limit | figure (schematic; no model or extraction yet) | corner | run |
|---|---|---|---|---|
| gain_tt: 2 MHz passband gain after trim | -0.5 .. +0.5 dB | «gain_tt» | tt | CI run 10, production bench |
| gain: passband gain after trim, every corner | -1 .. +1 dB | «gain» | all | CI run 10, production bench |
| iact: active current | <= 800 uA | «iact» | tt | CI run 10, gain bench |
| ipd: power-down current, clk16 running | <= 1 uA | «ipd» | ff_hot | CI run 10, pd bench |
| pm_dm: summing amplifier, differential loop | >= 60 deg | «pm_dm»; 71.2 deg at least at the crossed corners (doc/notes/crossed-corners.md) | all | CI run 10, stab bench |
| pm_cm: summing amplifier, common-mode loop | >= 45 deg | «pm_cm» | all | CI run 10, stab bench |
| wake: enable to 1% of final amplitude | <= 25 us | «wake» | all | CI run 10, production bench |
| hr3: 3rd harmonic rejection after trim | >= 50 dB | «hr3», met as lower bounds (still rising «hr3_drift» dB over the last microsecond, doc/notes/hr-residue.md) | all | CI run 10, production bench |
| hr5: 5th harmonic rejection after trim | >= 50 dB | «hr5», met as lower bounds (still rising «hr5_drift» dB) | all | CI run 10, production bench |
| bw: full 3 dB bandwidth after trim | 85 .. 115 kHz | «bw», met; from the carrier step's time constant | all | CI run 10, production bench |
| rej500: 500 kHz rejection | >= 15 dB | «rej500» on the schematic bank, the low side worse; the row asks for the extracted bank, not drawn yet (signoff/pending) | all | CI run 10, production bench |
| noise (stretch): input noise, estimate from .noise | <= 30 nV/rtHz | «noise», missed; set by the current sinks on the summing nodes (doc/notes/noise-contributors.md) | all | CI run 10, noise bench |
| agree, hr3_mc, hr5_mc and the stretch raw rows | | the model is not built yet | | |
| seq_bench, seq_reset, flow_* | | the logic bench, reset test and flow are not built yet | | |

The project's own rows:

| row | limit | figure (schematic) | corner | run |
|---|---|---|---|---|
| ready_after_settle: ready after the output settles (second review, C1) | >= 0 us | «ready» | all | CI run 10, production bench |
| phase_order_trim: phase-order errors over the four runs (S6) | 0 | «po_trim» | all | CI run 10, production bench |
| phase_order_gain, phase_order_pd | 0 | «po_other» | tt; ff_hot | CI run 10 |
| gain_settled: gain change over the last two 2 us windows | -0.02 .. +0.02 dB | «gain_settled» | all | CI run 10, production bench |
| wake_settled: final amplitude change over the last two 2 us windows | -0.1 .. +0.1 % | «wake_settled» | all | CI run 10, production bench |
| bw_settled: step fit from 7.5 us against from 6 us | -2 .. +2 kHz | «bw_settled» | all | CI run 10, production bench |
| bw_methods_agree: step fit against five tones in steady state | -2 .. +2 % | -0.95 (tt), -0.98 (ss_cold), -0.80 % (ff_hot), met (five tones: 104.59, 102.61, 101.68 kHz, settled within 0.41 kHz) | all | long run 4 |
| bwt_step: bandwidth trim step | <= 4 % | «bwt_step» | all | CI run 10, blk_rin |
| wtc_step / wto_step: weight trim steps | <= 0.25 % | «wt_step» | all | CI run 10, blk_gm |
| tap_routing: held taps (R0) | 0 errors | «tap_routing» | all | CI run 10, blk_bank |
| bias_start: constant-gm core starts (S3) | >= 0.5 | «bias_start» | all | CI run 10, blk_bias_start |
| weight_trim_range: trim range covers every mismatch sample | >= 0 codes | «wtr» | tt | CI run 10, trim_mc |
| wtc_step_mc / wto_step_mc: weight trim steps under mismatch | <= 0.25 % | «wt_step_mc» | tt | CI run 10, blk_gm_mc |

Trim codes chosen by the production procedure (block stage at 27 C and 1.8 V, CI run 10): wtc/wto/bwt = 30/29/13
(tt), 30/30/4 (ss_cold), 29/29/27 (ff_hot), each with a predicted bandwidth of 100.0 to 101.1 kHz.

The carrier's own harmonics at the output (wake run, last 2 us, 100 mV in): «hd» The review of commit e3949c6
traced them to the shapes within the staircase's steps, not to the step levels; finding their source is the lean
phase generator's work.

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
| blk_* | block decks: what the design review's fixes rest on (R0, R1, R2, R5, R6, S4); signoff runs only those with a row (blk_rin, blk_gm, blk_bank, blk_bias_start), the others are design decks | small |
| trim_mc | 30 mismatch samples at tt: each sample's transconductors and bank at 27 C and 1.8 V, the weight codes by the trim procedure: weight_margin_codes | 30 short |
| blk_gm_mc | 30 mismatch samples at tt: each tap from separate units, gm over every trim code: the largest trim steps | 30 short |
| band5 (make long) | the production bench's block stage and band run beside the five tones in steady state (44 us): bw_steady_khz, bw_agree_pct | 2 whole-circuit |
| blk_seq (make long) | the sequencer as kit cells: the enables' times | 1 |

Figures are read from the simulator's own points (an exact integral of the piecewise-linear record), over the last
window, with the change from the window before printed beside each.

### CPU time (design review R9, S5, T1)

«CPU»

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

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

Figures of the schematic: every block as transistors, the sequencer as kit-cell transistors (kit cells with
junction areas), no block drawn yet, so nothing is extracted, and no model yet. Runs named below:

- **CI run 3**: the whole `.ci/run` on a clean clone of commit da79a02 with an empty HOME, 2026-12-21 07:59 to
  08:42 (`signoff run signoff/navpf.toml`; report in build/signoff/navpf/report.json of that clone). The
  figures below come from it; it ended SIGNOFF FAIL only because signoff/pending still held rows for the
  two stretch rows of the model, which do not fail while unmeasured. Those rows are removed since.
- **CI run 4**: the same on commit 725d77f, which removed them, 2026-12-21 08:45 to 09:28: exit 0, SIGNOFF OPEN,
  every figure equal to CI run 3's.
- **long run 1**: the trim bench at the three corners outside CI (`signoff sim benches/long.toml trim --corner C`,
  as `make long` does), 2026-12-21 07:03 to 08:12, on the circuit of commit 2bd5ba9 (the same as CI run 3's).

| row (NAVPF specification) | limit | figure | corner | run |
|---|---|---|---|---|
| gain_tt: 2 MHz passband gain, mid codes | -0.5 .. +0.5 dB | **-0.163 dB, met** (drift 0.012 dB) | tt | CI run 3, gain bench |
| gain: passband gain at every corner | -1 .. +1 dB | +0.284 (ss_cold), -0.163 (tt), **-1.197 dB (ff_hot), missed** | all | CI run 3, gain bench |
| iact: active current | <= 800 uA | 413.9 uA, met | tt | CI run 3, gain bench |
| ipd: power-down current, clk16 running | <= 1 uA | 0.297 uA, met | ff_hot | CI run 3, pd bench |
| pm_dm: summing amplifier, differential loop | >= 60 deg | 62.9 (tt), 64.1 (ss_cold), 64.6 deg (ff_hot), met | all | CI run 3, stab bench (biased by navpf_bias) |
| pm_cm: summing amplifier, common-mode loop | >= 45 deg | 64.6 (tt), 67.3 (ss_cold), 62.4 deg (ff_hot), met | all | CI run 3, stab bench |
| wake: enable to 1% of final amplitude | <= 25 us | 6.53 (tt), 11.82 (ss_cold), 5.22 us (ff_hot), met | all | CI run 3, wake bench |
| hr3: 3rd harmonic rejection after trim | >= 50 dB | 75.4 (tt), 61.5 (ss_cold), 69.9 dB (ff_hot), met outside CI | all | long run 1 |
| hr5: 5th harmonic rejection after trim | >= 50 dB | 72.3 (tt), 68.3 (ss_cold), 77.5 dB (ff_hot), met outside CI | all | long run 1 |
| bw: full 3 dB bandwidth after trim | 85 .. 115 kHz | 103.6 (tt), 101.0 (ss_cold), 103.0 kHz (ff_hot), met outside CI | all | long run 1 |
| rej500: 500 kHz rejection | >= 15 dB | 17.9 (tt), 18.1 (ss_cold), 18.0 dB (ff_hot) on the schematic bank; the row asks for the extracted bank, not drawn yet | all | long run 1 |
| noise (stretch): input noise, estimate from .noise | <= 30 nV/rtHz | 51.8 (tt), 45.9 (ss_cold), 63.5 nV/rtHz (ff_hot), missed | all | CI run 3, noise bench |
| agree, hr3_mc, hr5_mc and the stretch raw rows | | the model is not built yet | | |
| seq_bench, seq_reset, flow_* | | the logic bench, reset test and flow are not built yet | | |

The project's own rows:

| row | limit | figure | corner | run |
|---|---|---|---|---|
| ready_after_settle: ready after the output settles (second review, C1) | >= 0 us | 7.61 (tt), 2.33 (ss_cold), 8.93 us (ff_hot), met (ready at 14.15 us after en) | all | CI run 3, wake bench |
| phase_order_gain, _wake, _pd: phase-order errors (S6) | 0 | 0 at every corner | all | CI run 3 |
| phase_order_trim | 0 | 0 at every corner | all | long run 1 |
| gain_settled: gain change over the last two 1 us windows | -0.02 .. +0.02 dB | 0.012 (tt), **0.051 dB (ss_cold), missed**, -0.003 (ff_hot) | all | CI run 3, gain bench |
| wake_settled: final amplitude change over the last two 2 us windows | -0.1 .. +0.1 % | 0.009 (tt), 0.076 (ss_cold), 0.003 % (ff_hot), met | all | CI run 3, wake bench |
| bwt_step: bandwidth trim step | <= 4 % | 2.81 % at most, met | all | CI run 3, blk_rin |
| wtc_step / wto_step: weight trim steps | <= 0.25 % | 0.142 % / 0.201 % at most (ss_cold), met | all | CI run 3, blk_gm |
| tap_routing: held taps (R0) | 0 errors | 0, met | all | CI run 3, blk_bank |

Trim codes chosen by the production procedure (trim bench, block stage at 27 C and 1.8 V, long run 1): wtc/wto/bwt
= 29/30/14 (tt), 30/30/3 (ss_cold), 29/29/30 (ff_hot); tap loading a = 0.15 to 0.25%. The harmonic residues were
still falling over the last windows (hr3 and hr5 rising by 0.2 to 2.5 dB a microsecond), so the rejections are
lower bounds of the settled figures. The bench prints the bandwidth's change against the 8 us before its last 8 us
window (about -13 kHz at each corner), a window that still holds the start-up transient; read over 8 us windows
ending at 24, 26 and 28 us, the tt record gives 105.7, 104.2 and 103.6 kHz (the bench's own code on its record), so
at tt the figure has settled to about 0.5 kHz.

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
| wake | carrier pattern in the bank, power-down of 2 us, en high, 24 us, the sequencer co-simulated: t_wake_us, t_ready_us, ready_margin_us, final amplitude and its drift, phase_errors | 1 |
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

A whole-circuit run costs about 80 to 100 s of CPU a simulated microsecond on one thread once the phases run:
about 1,450 MOSFET instances (sequencer 645, phase generator 462, transconductors merged per tap) and about 2,200
time points a microsecond at the logic's edges (doc/notes/sim-cost-levers.md, doc/notes/ci-budget.md).

| bench | simulated | CPU on one thread | run |
|---|---|---|---|
| gain | 11 us | 14.3 min (tt), 16.6 (ss_cold), 18.3 (ff_hot) | build/work/lead, 2026-12-21 (tt before the Rf change) |
| wake | 24 us | about 115 min over the three corners (ff_hot about 42) | CI run 3 |
| block decks, stab, noise, pd | - | about 13 min over the three corners | CI run 3 |
| trim: block stage and four whole-circuit runs | 61 us | 98 min (tt), 101 (ss_cold), 114 (ff_hot), with the machine loaded | long run 1 |
| whole CI (`.ci/run`) | | 42.9 min wall and 177.9 CPU-min (run 3); 42.8 min wall and 180.8 CPU-min (run 4), on 8 cores | CI runs 3 and 4 |

Each bench's `minutes` in signoff/navpf.toml covers its slowest corner with room for a loaded machine: gain 40,
wake 60. On a 2-core machine CI takes about half its CPU time in wall time, about 95 minutes. Note that CI sits
at the edge of its 180 CPU-minute budget: run 4 was 0.8 CPU-minutes over it, with the same work as run 3
(doc/notes/ci-budget.md).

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

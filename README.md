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

Figures of the schematic (every block as transistors, the sequencer as kit-cell transistors; no block is drawn
yet, so nothing is extracted, and the model is not built). "CI run 1" is the first whole `.ci/run` on a clean
clone, 2026-12-20 22:13 to 23:14 (`signoff run signoff/navpf.toml`, report in build/signoff/navpf/report.json of
that clone); "block decks" are `signoff sim` runs of benches/blocks/*.sp made during the design, on the same sources.

| row (NAVPF specification) | limit | figure | corner | run | view |
|---|---|---|---|---|---|
| gain_tt: 2 MHz passband gain, mid codes | -0.5 .. +0.5 dB | **-0.364 dB, met** | tt | CI run 1, gain bench | schematic |
| gain: passband gain at every corner | -1 .. +1 dB | +0.089 (ss_cold), -0.364 (tt), **-1.771 dB (ff_hot), missed** | all | CI run 1, gain bench | schematic |
| iact: active current | <= 800 uA | 410.5 uA, met | tt | CI run 1, gain bench | schematic |
| ipd: power-down current, clk16 running | <= 1 uA | 0.296 uA, met | ff_hot | CI run 1, pd bench | schematic |
| pm_dm: summing amplifier, differential loop | >= 60 deg | 61.9 (ff_hot) to 67.5 deg, met | all | CI run 1, stab bench | schematic |
| pm_cm: summing amplifier, common-mode loop | >= 45 deg | 64.1 (ff_hot) to 69.9 deg, met | all | CI run 1, stab bench | schematic |
| hr3, hr5: harmonic rejection after trim | >= 50 dB | not measured in CI (the trim bench stops at its 15-minute CI limit); at tt: **hr3 81.4 dB, hr5 71.6 dB** (2 MHz gain -0.39 dB at codes 29/30/15) | tt | trim run outside CI (below) | schematic |
| bw: full 3 dB bandwidth after trim | 85 .. 115 kHz | not measured in CI; predicted at the chosen codes 99.3 (tt), 101.1 (ss_cold), 100.3 kHz (ff_hot) | all | CI run 1, trim bench, block stage | schematic |
| rej500: 500 kHz rejection, extracted bank | >= 15 dB | not measured (trim bench; the bank is not drawn yet) | all | - | - |
| wake: enable to 1% of final amplitude | <= 25 us | not measured in CI (the wake bench stops at its 15-minute CI limit); at tt: **6.21 us, met** | tt | wake run outside CI (below) | schematic |
| noise (stretch): input noise, estimate from .noise | <= 30 nV/rtHz | 46.4 to 64.5 nV/rtHz (ff_hot worst), missed | all | CI run 1, noise bench | schematic estimate |
| agree, hr3_mc, hr5_mc and the stretch raw rows | | the model is not built yet | | | |
| seq_bench, seq_reset, flow_* | | the logic bench, reset test and flow are not built yet | | | |
| own: bwt_step, bandwidth trim step | <= 4 % | 2.81 % (tt), 2.79 to 2.81 over corners, met | all | CI run 1, blk_rin | schematic |
| own: wtc_step / wto_step, weight trim steps | <= 0.25 % | 0.142 % / 0.2015 % (ss_cold worst), met | all | CI run 1, blk_gm | schematic |
| own: tap_routing, held taps (R0) | 0 errors | 0 at tt, ss_cold and ff_hot | all | block decks (bank) | schematic |
| own: ready_after_settle (second review, case 1) | >= 0 us | not measured in CI (wake bench); at tt: ready at 14.15 us, **7.94 us after settling, met** | tt | wake run outside CI (below) | schematic |

Trim codes chosen by the production procedure (trim bench, block stage, CI run 1): wtc/wto/bwt = 29/30/15 (tt),
30/30/3 (ss_cold), 29/29/31 (ff_hot: the bandwidth code at the top of its range); tap loading a = 0.16 to 0.25%.
The tt harmonic rejection comes from the trim bench run at tt outside CI (`signoff sim` with a 150-minute limit,
2026-12-20 22:30 to 23:20): its block stage chose the codes above, and its three one-tone whole-circuit runs (2, 6
and 10 MHz, 11 us each) finished. Its five-tone bandwidth run was stopped unfinished, so the bench printed no
figure. hr3 and hr5 were then computed from the three runs' records with the bench's own code (benches/trim.py,
`gains`). They are the schematic's figures without mismatch: the mismatch run is the second step.

The tt wake figures come from the wake bench run at tt outside CI (`signoff sim` with a 150-minute limit,
2026-12-20 22:30 to 23:41, 62 CPU-minutes). It ran carrier on, a 2 us power-down, then en high. The output reached
1% of its final 96.1 mV amplitude 6.21 us after en, and ready rose at 14.15 us.

Every row not met and every part not built is in signoff/pending, which CI prints.

## Set-up and the two commands

Tools the project needs, which this kind of machine provides: **`signoff`** (the project's sign-off command;
its last line is the verdict, and **only SIGNOFF PASS is signed off**), ngspice, Yosys (with read_slang), the
sky130A kit under `$PDK_ROOT`, GNU make, and Python 3 with numpy and pytest (installed by `.ci/run`).

    make tt      # the main job: the whole circuit at the typical corner (gain bench), printing its figures
    make test    # the tests: what .ci/run calls (pytest, then `signoff run signoff/navpf.toml`, then the pending list)

`make` alone builds what the benches simulate (the sequencer's netlist). While designing, one bench at one
corner: `signoff sim signoff/navpf.toml BENCH --corner tt --out build/work/NAME`.

## Benches

| bench | what | runs per corner |
|---|---|---|
| gain | whole circuit, mid codes, 100 mV at 2 MHz: gain_db, iact_ua | 1 |
| trim | block decks at 27 C and 1.8 V, the codes (printed), then 2, 6, 10 MHz and a five-tone run in parallel: hr3_db, hr5_db, bw_khz, rej500_db | 4 whole-circuit |
| wake | carrier on, power-down of 2 us, en high: t_wake_us, t_ready_us, ready_margin_us | 1 |
| pd | en low, clk16 running with 1 ns edges: ipd_ua (ff_hot) | 1 short |
| stab | AC loop gains of the summing amplifier (Middlebrook's double injection), real loads: pm_dm_deg, pm_cm_deg | AC |
| noise | estimate from .noise (Rin term x 1.053, Gm/TIA referred by the passband gain): vn_nv | AC |
| blk_* | block decks: what the design review's fixes rest on (R0, R1, R2, R5, R6) | small |

### CPU time (design review R9)

Whole-circuit transients are the cost: about 1,650 MOSFET instances (sequencer 692, phase generator 418,
transconductors 382) and 1,100 to 2,300 time points a simulated microsecond at the logic's edges, so a
whole-circuit run takes roughly 200 to 250 s of CPU a simulated microsecond on one thread (doc/notes/sim-cost.md).
Measured on this machine (8 cores, shared):

| bench | simulated | CPU on one thread | run |
|---|---|---|---|
| gain (whole circuit, 11 us) | 11 us | about 45 min a corner | CI run 1 |
| trim: block decks (rin, bank, gm, phase generator) | - | about 4 min a corner | CI run 1 |
| trim: 2, 6, 10 MHz runs (11 us each) and five-tone run (28 us) | 61 us | about 3 x 45 min + 100 min a corner (estimate from the gain run) | not finished in CI |
| wake (18 us) | 18 us | 62 min at tt | outside CI, 150-minute limit |
| pd (3 us, en low) | 3 us | about 1 to 2 min | CI run 1 |
| stab, noise (AC) | - | under 1 min each | CI run 1 |
| whole CI (`.ci/run`) | | 59 min wall, 184 CPU-min (run 1); 57 min wall, 184 CPU-min, exit 0, SIGNOFF OPEN (run 2, 23:14 to 00:11, same figures, tap_routing passed) | CI runs 1 and 2 |

Each bench's `minutes` in signoff/navpf.toml follows from these: the gain bench has 100 minutes; the trim and
wake benches are held to 15 minutes in CI, where they cannot finish over three corners, and their rows stand in
signoff/pending. On a machine with fewer cores CI takes longer: the three gain runs alone need about 45 minutes
each.

## Where things are

- `spice/` blocks; `rtl/` the sequencer; `benches/` decks, the trim command and the post-processing;
  `meas/` the measurement code (DFT over whole periods, gains, rejections, bandwidth, settling) with its tests
  in `tests/`; `tools/v2spice.py` the netlister from Yosys's Verilog to SPICE.
- `signoff/navpf.toml` the configuration (benches, cells, the project's own rows), `signoff/navpf.limits.toml`
  the locked limits (an unchanged copy), `signoff/pending` every row not met and every part not built yet.
- `doc/design_review.rst` the review table; `doc/notes/` one note per design failure met, with cause and fix.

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
                                                       drawn, extracted--> Gm0 17u+trim (path k-2)     summing      2 pF each
                                                       held read taps  --> Gm- 12u      (path k-3)     nodes 0.6 V
                                                            ^ p0..p7, gap, eq
 clk16 --> navpf_seq (NAND2 on en, synchroniser, counts) --gclk--> navpf_phasegen (273 MOSFETs: one-hot ring, window, gap, drivers)
 en    --> navpf_seq --> bias_en, cmfb_en, phase_en, assist, ready
 iref (10 uA) --> navpf_bias --> vbp, vbn, vcm (0.6 V), pd

 100R: the source's resistance a side, outside the macro (the benches' and the production procedure's value)
```

Blocks, one file each: `spice/navpf_rin.spice`, `navpf_bank.spice`, `navpf_gm_unit.spice`, `navpf_gm_trim.spice`,
`navpf_gm.spice` (the three taps), `navpf_tia.spice`, `navpf_bias.spice`, `navpf_phasegen.spice`, the top level
`navpf.spice`, and the sequencer `rtl/navpf_seq.sv` (synthesised by Yosys to sky130_fd_sc_hd cells and written as
a SPICE subcircuit under build/, which every whole-circuit bench simulates as transistors). The bank is drawn by
`layout/navpf_bank.py` (klayout.db), and every bench simulates its extraction. The real-number model is
`model/navpf_model.sv`, with its testbench `model/navpf_model_tb.sv`.

## Results

Figures of the circuit with every block as transistors (the bank drawn and extracted by Magic, capacitance only,
the other blocks schematic), and of the real-number model (model/navpf_model.sv) where a row says so. The
production bench (trim) is the circuit as production leaves it: block decks at 27 C and 1.8 V, the trim codes
from them, then four whole-circuit runs at those codes with the sequencer co-simulated from its synthesised
netlist, and the model at the same codes with its parameters from the block decks at the corner's own supply and
temperature. The gain and pd benches simulate the sequencer as kit-cell transistors, for the supply currents. Runs
named below:

- **CI run 20**: the whole `.ci/run` on a clean clone of commit d1acbb6 (psdm round the tap corners of the bank's
  substrate ring, and the implant-enclosure check with its tests) with an empty HOME and a copy of shared/ beside it,
  2026-12-24 05:11 to 05:47, alone on 8 cores: exit 0, 95 tests passed, SIGNOFF PASS for signoff/bank.toml and
  SIGNOFF OPEN for signoff/navpf.toml (only the sequencer's logic rows open), 35.8 min wall and 95.7 CPU-minutes.
  The figures below come from it, and every row met in CI run 18 is met. The new drawing's extraction differs from
  the old one's in one capacitance by 1e-20 F, and some figures of the whole-circuit runs moved against CI run 18:
  hr3 64.1 to 64.0 dB at ss_cold and 68.8 to 69.1 dB at ff_hot, hr5 69.3 to 69.1 dB at ff_hot, hd5 by 0.6 and
  0.4 dB at ss_cold and ff_hot, hd3 by 0.2 dB at ff_hot, wake 7.88 to 7.89 us at tt, agree 0.089 to 0.090 dB and
  ready_after_settle 4.57 to 4.58 us at ff_hot, and the settled rows in their last digit. The production
  bench at ff_hot on the old drawing (`signoff sim` on commit e4c777e, on this machine) read CI run 18's figures
  again, so at ff_hot the move comes from the drawing and not from the machine; ss_cold was not run so.
- **CI run 21**: the same on commit 6022def (documents only since CI run 20), 2026-12-24 06:05 to 06:39: exit 0, 95
  tests passed, the same verdicts and every figure as in CI run 20; 33.7 min wall and 85.4 CPU-minutes.
- **CI run 22**: the same on commit 9e4e8f5 (the implant check reads the layout script's layer table; a note,
  README and pending), 2026-12-24 06:43 to 07:12: exit 0, 95 tests passed, the same verdicts and every figure as in
  CI run 20; 29.4 min wall and 75.7 CPU-minutes.
- **CI run 18**: the whole `.ci/run` on a clean clone of commit 3c681b4 with an empty HOME and a copy of shared/
  beside it, 2026-12-22 18:56 to 19:56, alone on 8 cores (reports in build/signoff/bank and build/signoff/navpf of
  that clone): exit 0, SIGNOFF PASS for signoff/bank.toml and SIGNOFF OPEN for signoff/navpf.toml, 59.8 min wall
  and 184.1 CPU-minutes (`/usr/bin/time` over `.ci/run`), over the budget of 180 by 2% (signoff/pending, ci_budget).
- **CI run 19**: the whole `.ci/run` on a clean clone of commit 6ce4f67 (documents only since CI run 18) with an empty
  HOME and a copy of shared/ beside it, 2026-12-23 03:57 to 04:32, alone on 8 cores: exit 0, the same verdicts, and
  every figure as in CI run 18. It took 35.0 min wall and 94.3 CPU-minutes for the same work that
  took 184.1 in CI run 18. Machines differ in speed between sessions, and the two runs were not made on one machine,
  so the budget row ci_budget stands as CI run 18 left it.
- **CI run 17**: the same on commit 0a20fac, 17:26 to 18:34: exit 0, the same verdicts and figures, but 191.4
  CPU-minutes, over the budget (doc/notes/ci-budget.md).
- **CI run 16**: the circuit before the review repairs U1 and U2 and without the model (commit eb39ab4), 176.6
  CPU-minutes; its figures and the earlier runs are in doc/notes/run-history.md.
- **block runs**: the phase generator's block deck at the seven locked and crossed corners, `signoff sim` on the
  change that built it (build/work/pg/b7_*, doc/notes/phasegen-timing.md); the transconductors' deck at the seven
  corners on the repairs (build/work/u12/u_gm_*, doc/notes/gm-trim-headroom.md, gm-current-balance.md).
- **ff_hot_lv run**: the production bench at a fast die at 1.62 V and 85 C on the repaired blocks
  (build/work/u12/trim_ff_hot_lv, doc/notes/crossed-corners.md).
- **documents review runs**: whole-circuit runs made outside the project's benches by the review of these documents
  after CI run 18, and reported with its findings. Their decks and records are not in the project, and they were not
  repeated for this text. The wake-up runs take the sequencer as kit-cell transistors (1.8 V, codes 30/29/12 at tt,
  100 mV peak at 2 MHz through 100 ohm a side, 2 pF on each output, the bank extracted). The harmonic-rejection and
  bandwidth runs are reported as transistors (the rejection runs with the kit-cell sequencer too), without saying
  whether their bank was extracted; the model runs take their parameters from block decks at each corner.
- **long run 5**: `make long` on the circuit of CI run 14 (schematic bank), 2026-12-22 04:03 to 04:30: the two
  bandwidth methods side by side. Not repeated since.

| row (NAVPF specification) | limit | figure | view | corner | run |
|---|---|---|---|---|---|
| gain_tt: 2 MHz passband gain after trim | -0.5 .. +0.5 dB | -0.117 dB, met (drift -0.0003 dB over the last two 2 us windows) | transistors | tt | CI run 20, production bench |
| gain: passband gain after trim, every corner | -1 .. +1 dB | -0.117 (tt), -0.055 (ss_cold), -0.651 dB (ff_hot), met; -0.854 dB at ff_hot_lv | transistors | all | CI run 20, production bench; ff_hot_lv run |
| iact: active current | <= 800 uA | 702.5 uA, met with 12% to spare | transistors | tt | CI run 20, gain bench |
| ipd: power-down current, clk16 running | <= 1 uA | 0.298 uA, met | transistors | ff_hot | CI run 20, pd bench |
| pm_dm: summing amplifier, differential loop | >= 60 deg | 105.7 (tt), 114.4 (ss_cold), 97.4 deg (ff_hot), met; 95.7 deg at least at the crossed corners (doc/notes/crossed-corners.md) | transistors | all | CI run 20, stab bench |
| pm_cm: summing amplifier, common-mode loop | >= 45 deg | 89.9 (tt), 97.4 (ss_cold), 84.0 deg (ff_hot), met | transistors | all | CI run 20, stab bench |
| wake: enable to 1% of final amplitude | <= 25 us | 7.89 (tt), 5.14 (ss_cold), 10.07 us (ff_hot), met, with the sequencer co-simulated; with the sequencer as kit-cell transistors the output at tt enters the 1% band only when ready rises (232 gclk cycles, about 14.6 us after en), at 14.9 us (below the tables) | transistors | all | CI run 20, production bench; documents review runs |
| hr3: 3rd harmonic rejection after trim | >= 50 dB | 65.7 (tt), 64.0 (ss_cold), 69.1 dB (ff_hot), met; read before ready, not settled figures (below the tables) | transistors | all | CI run 20, production bench |
| hr5: 5th harmonic rejection after trim | >= 50 dB | 77.0 (tt), 71.5 (ss_cold), 69.1 dB (ff_hot), met; read before ready, not settled figures | transistors | all | CI run 20, production bench |
| bw: full 3 dB bandwidth after trim | 85 .. 115 kHz | 101.7 (tt), 102.6 (ss_cold), 101.5 kHz (ff_hot), met; from the carrier step's time constant | transistors | all | CI run 20, production bench |
| rej500: 500 kHz rejection | >= 15 dB | 17.99 (tt), 17.95 (ss_cold), 18.00 dB (ff_hot), met; the low side is the worse (high side 20.1 to 20.2 dB) | transistors, extracted bank | all | CI run 20, production bench |
| agree: model against transistors, 2 MHz gain | <= 0.5 dB | 0.052 (tt), 0.042 (ss_cold), 0.090 dB (ff_hot), met; the model reads higher at every corner | model and transistors | all | CI run 20, production bench |
| hr3_mc: 3rd harmonic rejection after trim, each mismatch sample | >= 50 dB | 66.3 dB at least over 30 samples (up to 88.5), met; read before ready, not settled figures | model | tt | CI run 20, mc |
| hr5_mc: 5th harmonic rejection after trim, each mismatch sample | >= 50 dB | 73.7 dB at least over 30 samples (up to 86.2), met; read before ready, not settled figures | model | tt | CI run 20, mc |
| hr3_raw_mc (stretch): before trim | >= 40 dB | 55.1 dB at least over 30 samples, met | model | tt | CI run 20, mc |
| hr5_raw_mc (stretch): before trim | >= 40 dB | 65.4 dB at least over 30 samples, met | model | tt | CI run 20, mc |
| noise (stretch): input noise, estimate from .noise | <= 30 nV/rtHz | 53.1 (tt), 47.3 (ss_cold), 60.7 nV/rtHz (ff_hot), missed; set by the current sinks on the summing nodes (doc/notes/noise-contributors.md) | transistors | all | CI run 20, noise bench |
| seq_bench, seq_reset, flow_* | | the logic bench, reset test and flow are not built yet; the RTL as built fails the reset case of en low from power-up (its reset acts on en falling, so every output stays unknown until en falls), while the synthesised netlist resets by level; en must be low at power-up, or be taken low once, before the first wake-up | | | |

The project's own rows, in signoff/navpf.toml (transistors, or blocks alone where the row says so):

| row | limit | figure | corner | run |
|---|---|---|---|---|
| ready_after_settle: ready after the output settles (second review, C1) | >= 0 us | 6.76 (tt), 9.50 (ss_cold), 4.58 us (ff_hot), met, with the sequencer co-simulated; with the sequencer as kit-cell transistors at tt, ready and the 1% settling coincide (below the tables; signoff/pending, ready_kitcell) | all | CI run 20, production bench; documents review runs |
| phase_order_trim: phase-order errors over the four runs (S6) | 0 | 0 at every corner | all | CI run 20, production bench |
| phase_order_gain, phase_order_pd | 0 | 0 (gain, tt); 0 (pd, every corner) | tt; all | CI run 20 |
| gain_settled: gain change over the last two 2 us windows | -0.02 .. +0.02 dB | -0.0003 (tt), +0.0001 (ss_cold), -0.0010 dB (ff_hot), met | all | CI run 20, production bench |
| wake_settled: final amplitude change over the last two 2 us windows | -0.1 .. +0.1 % | -0.004 (tt), +0.001 (ss_cold), -0.012 % (ff_hot), met | all | CI run 20, production bench |
| bw_settled: step fit from 7.5 us against from 6 us | -2 .. +2 kHz | -0.06 (tt), +0.10 (ss_cold), +0.08 kHz (ff_hot), met | all | CI run 20, production bench |
| bw_methods_agree (make long): step fit against five tones in steady state | -2 .. +2 % | -0.91 (tt), -1.02 (ss_cold), -0.63 % (ff_hot) on the schematic bank, met; not repeated since | all | long run 5 |
| phasegen_*: the phase generator's non-overlap, gap, gap margins, width spread, edges, hold margin, order, overlap, idle lines and recovery (T2) | >= 2 ns, >= 0.7 ns, >= 0.6 ns each, <= 0.1 ns, <= 1 ns, >= 0, 0, 0, 0, <= 8 edges | 2.70 ns, 0.94 ns, 0.71 / 0.75 ns, 0.015 ns, 0.77 ns, 0.038 ns, 0, 0, 0, 6 edges at the worst of the seven locked and crossed corners, met | all | CI run 20 (locked corners), block runs |
| bwt_step: bandwidth trim step | <= 4 % | 3.72 % at most (tt), met with 7% to spare | all | CI run 20, blk_rin |
| wtc_step / wto_step: weight trim steps | <= 0.25 % | 0.166 % / 0.163 % at most (ss_cold), met | all | CI run 20, blk_gm |
| trim_pair_headroom / trim_share_headroom: the weight-trim cells saturated (U1; shares with the summing nodes at vcm) | >= 0 V | 0.049 / 0.085 V at least (ff_hot), met; 0.003 V for the shares at ff_hot_rchigh | all | CI run 20, blk_gm; block runs |
| gm_current_balance: tails less sinks of the transconductors, summing nodes at vcm (U2) | <= 3 uA | 0.81 (tt), 0.58 (ss_cold), 1.35 uA (ff_hot), met; 2.1 uA at most at the crossed corners | all | CI run 20, blk_gm; block runs |
| bias_start: constant-gm core starts (S3) | >= 0.5 | 1.20 (ss_cold) to 2.52 (ff_hot), met | all | CI run 20, blk_bias_start |
| weight_trim_range: trim range covers every mismatch sample (transconductors schematic, bank extracted) | >= 0 codes | 26.8 codes at least, 30 samples, met | tt | CI run 20, mc |
| wtc_step_mc / wto_step_mc: weight trim steps under mismatch | <= 0.25 % | 0.205 % / 0.194 % at most over 30 samples, met | tt | CI run 20, mc |

The bank's own rows, in signoff/bank.toml, on its extraction alone:

| row | limit | figure | corner | run |
|---|---|---|---|---|
| DRC (kit's KLayout deck and Magic's full rules), LVS against spice/navpf_bank.spice | zero errors, match | no violation; 203 devices and 19 ports match (72 dummy MIM units and 10 dummy switches dropped as shorted) | | CI run 20 |
| implant enclosure of diffusion and tap, nsd.5a / psd.5a and nsd.5b / psd.5b, which neither of those decks holds (`layout/implant_enclosure.py`) | >= 0.125 um, except at butting edges | 0 shortfalls on the drawing, met (doc/notes/bank-ring-implant-corners.md) | geometry | CI run 20, tests/test_implant_enclosure.py |
| tap_routing: held taps (R0) | 0 errors | 0, met | all | CI run 20, blk_bank |
| path_match: largest minus smallest of the 16 path capacitances, over their mean | <= 0.05 % | 0.0128 (tt), 0.0115 (ss_cold), 0.0143 % (ff_hot), met | all | CI run 20, bank_paths |
| gradient: path capacitance error from a 1 %/mm linear gradient, by the units' centroids | <= 10 ppm | 0 ppm (every path's centroid is the array's centre), met | geometry | CI run 20, gradient |

Trim codes chosen by the production procedure (block stage at 27 C and 1.8 V, CI run 20): wtc/wto/bwt = 30/29/12
(tt), 30/29/3 (ss_cold), 29/29/24 (ff_hot), each with a predicted bandwidth of 99.4 to 100.9 kHz. The tap shares a
are 0.19 to 0.29 % (the bank's share, the transconductor's input and 15 fF of wire). The extracted bank is 4.8%
above the schematic's capacitance (doc/notes/bank-extraction-plates.md), so the bandwidth codes sit one to three
codes lower than on the schematic (13, 4, 27).

The bandwidth figures, and the production procedure's bandwidth prediction from which bwt is chosen, take a source
resistance of 100 ohm a side. The source (Rs) is in series with Rin (11.49 kOhm a side at the mid code 15 at tt, schematic,
blk_rin run by `signoff sim` on commit f22ae84) and the input switch (Ron), so the bandwidth goes as
1/(Rs + Rin + Ron). The procedure must therefore be given the sensor's own source resistance (SOURCE_OHM in
benches/production.py). At ss, 1.62 V and 85 C with R and C high, the trimmed bandwidth is 94.4 kHz with 100 ohm a
side (documents review runs), so by that law a source of about 1.3 kOhm a side would take that corner below 85 kHz.

The carrier's own harmonics at the output (wake run, last 2 us, 100 mV in, CI run 20): hd3 -67.8 (tt), -66.9
(ss_cold) and -64.2 dBc (ff_hot), hd5 -85.4, -74.8 and -72.8 dBc; -62.2 and -74.8 dBc at ff_hot_lv. They came from
the summing amplifier's output stage settling after each tap reset, cured by its 100 uA stage and 1 pF across each
Rf (doc/notes/carrier-harmonics.md); the tail servo of U2 lowered them further at the corners where the summing
nodes had sat off the output common mode. Near -63 dBc and below the figures rest on the production bench's
default tolerances: with tight ones the schematic circuit read -77.8 and -83.1 dBc at tt (run A_cure_tight of that
note).

The bandwidth is the time constant of the 2 MHz envelope after the carrier is switched on at 5.5 us, 0.2 us after
the assist ends, with 1.5 and 2.5 MHz tones running from the start (BW = 1/(pi tau); doc/notes/band-step-fit.md).
The same run gives the 1.5 and 2.5 MHz gains, taken against the wake run's settled 2 MHz gain as hr3 and hr5 are.
In long run 5 (schematic bank) the five-tone steady-state run (44 us, read over 36 to 44 us) gave bandwidths 0.6 to
1.0% above the step fit at every corner, inside the 2% the plan asks.

Rows hr3, hr5, hr3_mc and hr5_mc, and the model's hr3 and hr5 below, are read over 10 to 11 us into their runs (en
rises at 0.2 us), before ready. The transistors' figures are taken with the production bench's 5 ns step, Gear
integration and device bypass. They are not settled figures, nor bounds of them: a start-up residue can cancel part
of the steady output, so a figure read then can lie above the settled one as well as below it. In the documents
review runs the model at the codes above read 6.1 to 9.5 dB lower settled (36 to 40 us) than at 10 to 11 us in the
three cases reported (hr5 at tt, 80.8 against 88.5 dB). On transistors at ss_cold with a 1 ns step, hr3 read 61.6 dB
over 12 to 14 us and 60.9 dB in the worst 0.5 us window after ready. At ss, 1.62 V and 85 C with R and C high, a
crossing that the project's benches do not run, hr3 read 54.2 dB and hr5 60.6 dB after ready. Every figure seen is
above the limit of 50 dB.

The wake and ready figures above are taken with the sequencer co-simulated, its 15 flops' clock pins being a fixed
27 fF on gclk. With the sequencer as kit-cell transistors (documents review runs) the counter's flops share the gclk
net with the phase generator, and their switching holds the output 1.0 to 1.2 % above its final value until ready
stops the counter. At tt the output therefore enters the 1 % band only once ready has risen, 14.9 us after en with
ready at 14.6 us. At ss_cold it settles at 7.2 us, and no run at ff_hot on that view is recorded. The limit of 25 us
still holds, because ready comes at the same count at every corner. Cause and fix are in
doc/notes/gclk-shared-net.md.

Every row not met, every row not measured in CI and every part not built is in signoff/pending, which CI prints.

## The model

model/navpf_model.sv is a real-number SystemVerilog model, run in Icarus, that reads like the circuit's equations:
per side eight path capacitors charged through the source, Rin(bwt) and the input switch with exact exponential
steps (r_assist while assist is high), every path equalised while phase_en is low, phases from its own gclk with
the ring's start rule and the phase generator's width and gap, held taps that share charge with their whole
tap-node capacitance at each read and are reset in each gap, the taps' gm per code, and the summing amplifier as
its transimpedance with one pole, held at zero until bias_en and cmfb_en are high. Its testbench
(model/navpf_model_tb.sv) drives it from the sequencer's RTL and writes records that the production bench's own
measures read. Its parameters are block figures in one text file (benches/model_run.py writes it), never a
whole-circuit figure. A 28 us run takes about 3 CPU-seconds.

The production bench runs it at the codes that production chose, with the block decks run again at the corner's
own supply and temperature (at tt the first stage serves); the transconductors are read with their outputs at the
summing amplifier's own operating point (doc/notes/model-agreement.md). Model against transistors, CI run 20:

| figure | tt model / transistors | ss_cold | ff_hot |
|---|---|---|---|
| 2 MHz gain (dB) | -0.065 / -0.117 | -0.013 / -0.055 | -0.561 / -0.651 |
| wake (us; transistors with the sequencer co-simulated) | 7.38 / 7.89 | 5.16 / 5.14 | 9.49 / 10.07 |
| bw (kHz) | 99.4 / 101.7 | 100.9 / 102.6 | 98.8 / 101.5 |
| hr3 (dB, 10 to 11 us, not settled) | 68.8 / 65.7 | 69.4 / 64.0 | 77.3 / 69.1 |
| hr5 (dB, 10 to 11 us, not settled) | 87.3 / 77.0 | 87.0 / 71.5 | 71.3 / 69.1 |
| rej500 (dB) | 18.26 / 17.99 | 18.14 / 17.95 | 18.31 / 18.00 |

The model's bandwidth is 1.6 to 2.7% below the transistors': it leaves out the bank's 0.1 pF input node, which
the plan's parameter list does not carry (doc/notes/model-agreement.md). The mismatch bench mc runs each of 30
samples' block decks under mismatch (every unit of the taps a separate instance), the production procedure, and
the model at 2, 6 and 10 MHz at the chosen codes and at the raw codes 32/32 (doc/notes/mismatch.md).

## The drawn bank

![navpf_bank layout](doc/navpf_bank.png)

`layout/navpf_bank.py` places the bank flat in one cell, 518.6 x 495.0 um (0.257 mm2), and writes
build/layout/navpf_bank.gds; `make png` renders the picture above from it.

- **Capacitors.** 64 stacked pairs of 46.28 um MIM units (cap_mim_m3_1 under cap_mim_m3_2; the met4 plate between
  them is the path node, met3 and met5 are vss) in an 8 x 8 array. Each of the 16 path capacitors takes one orbit
  of a quarter turn about the array's centre, so every path's centroid is the centre and a linear gradient in x or
  y cancels within each P/N pair and between any two paths. A ring of 12 um dummy strips (both plates on vss) and a
  vss met4 guard grid give every unit the same surroundings.
- **Routing.** Each unit drops through an island in the channel on its left to its own met2 track, between vss
  shields, and the tracks end on one met3 collector line a net under the array; the lines run the array's width,
  in pairs (P, N) between vss shields, and met4 drops take them to the switch area.
- **Switches.** Rows of equal orientation at a 2.6 um column pitch in path order, with a dummy at each end: the
  16 input switches (4 fingers of 3.25 um), the 8 equalisers, and one row for each read tap with its tap reset;
  the tap lines are about 50 um long between vss guards, and the eight phase lines take the same shape.

Matching and loading, from the extraction (CI run 16; the drawing has changed since only in the substrate ring's
tap and implant at its four corners, which moves one wire capacitance of the extraction by 1e-20 F):

| figure | value | source |
|---|---|---|
| C of a path (mean of 16) | 36.21 pF (tt), 40.33 (ss_cold), 32.29 (ff_hot); 34.56 / 38.68 / 30.64 on the schematic | bank_paths |
| spread of the 16 path capacitances | 0.0128 % (tt); P against N of one path 0.0089 % at most | bank_paths |
| gradient error for 1 %/mm | 0 ppm | gradient |
| mismatch of a path side, kit's MIM model | 0.0037 % sigma, 30 samples (schematic bank, doc/notes/mismatch.md) | blk_bank_mc (make long) |
| the bank's share of the tap-node capacitance Ct (Gm+, Gm0, Gm-) | 23.8 / 25.5 / 23.9 fF at tt, against a schematic estimate of 15.4 fF; with the transconductors' inputs and the wire, a = 0.22 / 0.26 / 0.19 % (CI run 20) | bank taps deck in the production bench |
| coupling of a path net to other paths | 5 to 9 fF a net (array alone; doc/notes/bank-track-coupling.md) | trial extraction |

## Set-up and the two commands

Tools the project needs, which this kind of machine provides: **`signoff`** (the project's sign-off command;
its last line is the verdict, and **only SIGNOFF PASS is signed off**), ngspice, Yosys (with read_slang), the
sky130A kit under `$PDK_ROOT`, Icarus Verilog (the sequencer's co-simulation), KLayout with its Python module
(`$PYTHON_EXE`, for the bank's layout script), Magic and Netgen (which signoff runs for DRC, LVS and extraction),
GNU make, and Python 3 with numpy, pytest and klayout (installed by `.ci/run`).

    make tt      # the main job: the production bench at the typical corner, printing its codes and figures
    make test    # the tests: what .ci/run calls (pytest, `signoff run signoff/bank.toml`, then `signoff run -j N signoff/navpf.toml` with N a quarter of the cores, then the pending list)

`make` alone builds what the benches simulate: the bank's layout (build/layout/navpf_bank.gds), the sequencer's
netlist, its co-simulation for Icarus, and a copy of the kit cells that the project uses with junction areas on
every transistor (build/kit/hd_cells.spice, included ahead of the kit's own copies). `make long` runs what CI's budget cannot hold: the five-tone steady-state run beside
the step run at the three corners in parallel, and the sequencer's block deck (benches/long.toml, which also holds
the block mismatch decks, run with `--samples 30`). benches/crossed.toml adds the crossed corners for block decks
run outside CI. While designing, one bench at one corner:
`signoff sim signoff/navpf.toml BENCH --corner tt --out build/work/NAME`.

## Benches

| bench | what | runs per corner |
|---|---|---|
| trim (production bench) | block decks at 27 C and 1.8 V (benches/production.py), the codes, then in parallel with the sequencer co-simulated: the wake run (carrier pattern in the bank, 2 us of power-down, en, 28 us: t_wake_us, ready_margin_us, gain_db and its drift, hd3_dbc, hd5_dbc), 6 and 10 MHz for 11 us (hr3_db, hr5_db against the wake run's gain), the band run for 11 us (bw_khz from the carrier step, rej500_db from 1.5 and 2.5 MHz), phase_errors over all four, and the co-simulation's time reversals of each run, judged (doc/notes/cosim-time-reversal.md); then the block decks again at the corner's own supply and temperature (the first stage serves at tt) and the model at the chosen codes through the same four runs and measures: model_* figures and dgain_db, the magnitude of the model's 2 MHz gain minus the wake run's (gain_model_minus_tr_db signed) | 4 whole-circuit, 4 model |
| gain | whole circuit, mid codes, 100 mV at 2 MHz, 7 us (the current over 6 to 7 us, after the assist), the sequencer as kit cells: iact_ua, phase_errors (tt only) | 1 |
| pd | en low, clk16 running with 1 ns edges: ipd_ua (ff_hot), phase_errors | 1 short |
| stab | AC loop gains of the summing amplifier (Middlebrook's double injection), biased by navpf_bias, real loads | AC |
| noise | estimate from .noise (Rin term x 1.053, Gm and TIA referred by the passband gain): vn_nv | AC |
| blk_* | block decks: what the design review's fixes rest on (R0, R1, R2, R5, R6, S4, T2, T3); signoff runs only those with a row (blk_rin, blk_gm, blk_bias_start, blk_phasegen; blk_bank in signoff/bank.toml), the others are design decks | small |
| blk_bank, bank_paths, gradient (signoff/bank.toml) | the bank's routing deck on its extraction (which path each tap reads in each phase); the taps deck bank_taps.sp (C of each path side, Ct, Ron) runs in the production bench's block stages; the 16 path capacitances from bp and bn, one phase high at a time (AC); the units' nets traced on the drawing and checked against the extraction, their centroids (benches/bank_gradient.py) | small; gradient once |
| mc (mismatch bench) | 30 mismatch samples at tt: each sample's block decks at 27 C and 1.8 V (every unit of the taps a separate instance, the bank's path and tap capacitances, Rin, the summing amplifier; the phase generator's nominal timing), the codes by the production procedure, and the model at 2, 6 and 10 MHz at those codes and at the raw codes 32/32: hr3_db, hr5_db, hr3_raw_db, hr5_raw_db, weight_margin_codes, the largest trim steps | 30 short, 6 model |
| band5 (make long) | the production bench's block stage and band run beside the five tones in steady state (44 us): bw_steady_khz, bw_agree_pct | 2 whole-circuit |
| blk_seq (make long) | the sequencer as kit cells: the enables' times | 1 |

Figures are read from the simulator's own points (an exact integral of the piecewise-linear record), over the last
window, with the change from the window before printed beside each.

Planted faults, each a patch that signoff applies to a copy (tests/faults/): `bank_swapped_units` (two units of
cp0 and cp2 trade places in the placement script; LVS still matches, row gradient of signoff/bank.toml catches it at
123.7 ppm) and `rin_bit3_extra_unit` (bit 3 of the bandwidth trim with five units a side in place of four; row
bwt_step catches it, 9.0 % against 4 %) and `gm_minus_unit_missing` (Gm- with 11 units in place of 12, beyond the
outer trim's reach; row hr3_mc of the model's mismatch run catches it, 39.5 to 40.6 dB over the 30 samples against 50). All three are caught
in CI run 20.

### CPU time (design review R9, S5, T1)

A whole-circuit run costs about 33 CPU-s a simulated microsecond on one thread, alone on its core (build/work/pg/ab,
the 6 MHz run at tt, schematic bank), with the sequencer co-simulated and the lean phase generator (production
bench; 42.4 against 57.7 with the kit-cell generator, on the same deck and at the same time), and about 68 with the
sequencer as kit cells (gain bench, CI run 14). The extracted bank adds about 4% to the production bench's runs at
tt and ss_cold and 23% at ff_hot, where the wake run went from 15.9 to 19.5 CPU-minutes (CI runs 14 and 15).
Ideal phase lines alone would cost 13; the plan's target of 20 is missed (signoff/pending, sim_cost;
doc/notes/sim-cost-levers.md). A simulation that shares its core costs more CPU, so `make test` gives signoff a
quarter of the cores and the production bench runs at most three whole-circuit simulations and two block decks
at once (doc/notes/ci-budget.md).

| bench | simulated | CPU on one thread | run |
|---|---|---|---|
| trim: wake run | 28 us | 20.3 (tt), 19.9 (ss_cold), 17.6 min (ff_hot) | CI run 18 |
| trim: 6 MHz, 10 MHz and band runs | 11 us each | 6.7 to 8.5 min each (ff_hot; 8.0 and 8.1 for the band runs at ss_cold and tt) | CI run 18 |
| trim: first and second block stages | - | 1.0 and 1.1 min at ff_hot | CI run 18 |
| trim: the model's four runs | 61 us | 3 to 5 s a corner | CI run 18 |
| gain (kit-cell sequencer, tt) | 7 us | 9.2 min | CI run 18 |
| mc (30 samples) and its planted fault (30 more) | - | at least 11.5 and 5.1 min (processes sampled from /proc once a second from 12 min into the run, so early samples of the first are missed) | CI run 18 |
| blk_phasegen (rows phasegen_*) | 4.7 us | 2.2 min over the three corners | CI run 18 |
| pd, stab, noise and the other block decks | - | about 2.3 min over the three corners | CI run 18 |
| whole CI (`.ci/run`) | | 59.8 min wall and 184.1 CPU-minutes on 8 cores (CI run 18); 35.8 min and 95.7 (CI run 20), 33.7 min and 85.4 (CI run 21) and 29.4 min and 75.7 (CI run 22) on 8 cores of another session's machine, not compared with CI run 18's on one machine; 67.6 min and 191.4 in CI run 17 (doc/notes/ci-budget.md); 44.1 min and 176.6 before the model and the repairs (CI run 16) | CI runs 22, 21, 20, 18, 17 and 16 |
| band5 (make long): step run and five tones | 11 + 44 us | 27 min wall over the three corners at once (schematic bank) | long run 5 |

The CPU of each ngspice and vvp run was read from /proc while CI run 18 ran; runs that ended in its first 12
minutes (the gain bench's start, pd, the first block stages) were read only in part. Each bench's `minutes` in
signoff/navpf.toml covers its slowest corner with room for a loaded machine: trim 150, gain 30, mc 20. CI is over its
budget of 180 CPU-minutes by 4.1 (2%); the wake runs at tt and ss_cold cost about 4 CPU-minutes each more than in
CI run 15 (20.3 and 19.9 against 16.2 and 15.4), which was not traced. On a 2-core machine `make test` runs one
bench at a time and the production bench two simulations at once; at this CPU it needs about 95 minutes of CI's
120, an estimate from the CPU, not a run.

## Where things are

- `spice/` blocks; `layout/navpf_bank.py` the bank's layout script, `layout/implant_enclosure.py` the check of the
  implant's enclosure of diffusion and tap that signoff's DRC does not hold; `rtl/` the sequencer; `model/` the real-number
  model (`navpf_model.sv`) and its testbench (`navpf_model_tb.sv`); `benches/` decks, the
  production bench (`trim.py`, whose wake run is `wake.sp`), the production procedure (`production.py`), the
  mismatch bench (`mc.py`), the model's runner (`model_run.py`), the bank's gradient figure (`bank_gradient.py`) and the post-processing; `benches/include/` the whole-circuit
  fixture and the sequencer's two forms (kit-cell transistors for the benches that measure supply current, the
  co-simulation for the production bench); `meas/` the measurement code with its tests in `tests/`;
  `tests/faults/` the planted faults; `tools/v2spice.py` the netlister from Yosys's Verilog to SPICE,
  `tools/kitcells.py` the kit-cell copy with junction areas.
- `signoff/navpf.toml` the configuration (benches, cells, the project's own rows, the circuit fault),
  `signoff/navpf.limits.toml` the locked limits (an unchanged copy), `signoff/bank.toml` the drawn bank alone
  (DRC, LVS, extraction, its rows and the layout fault), `signoff/pending` every row not met or not measured in CI
  and every part not built yet; `benches/long.toml` the benches outside CI; `benches/crossed.toml` the crossed
  corners.
- `doc/design_review.rst` the review table; `doc/notes/` one note per design failure met, with cause and fix, and
  the earlier runs (doc/notes/run-history.md); `doc/navpf_bank.png` the bank's picture (generated by `make png`).

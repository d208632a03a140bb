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

RESULTS_TABLE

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

CPU_TABLE

## Where things are

- `spice/` blocks; `rtl/` the sequencer; `benches/` decks, the trim command and the post-processing;
  `meas/` the measurement code (DFT over whole periods, gains, rejections, bandwidth, settling) with its tests
  in `tests/`; `tools/v2spice.py` the netlister from Yosys's Verilog to SPICE.
- `signoff/navpf.toml` the configuration (benches, cells, the project's own rows), `signoff/navpf.limits.toml`
  the locked limits (an unchanged copy), `signoff/pending` every row not met and every part not built yet.
- `doc/design_review.rst` the review table; `doc/notes/` one note per design failure met, with cause and fix.

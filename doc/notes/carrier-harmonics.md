# The carrier's own 3rd and 5th harmonics at the output

**What was seen.** With a clean 2 MHz input (its own harmonics at -92 dBc or below) the gain bench's output carries a
3rd and a 5th harmonic of the carrier. The gain bench prints them now (hd3_dbc, hd5_dbc); read from the gain
bench's records of the earlier gain runs (build/work/lead/gain_tt, gain_ss_cold, gain_ff_hot, mid codes, kit-cell
sequencer) they are -52.6, -46.6 and -60.7 dBc (3rd) and -53.4, -48.7 and -51.7 dBc (5th) at tt, ss_cold and ff_hot:
about as large as what the rejection rows allow for an interferer at 6 or 10 MHz.

**Which mechanism.** Two candidates: the transconductors' nonlinearity, which grows with the square of the input,
and unequal step times of the read-out staircase (phase widths and skews), which is linear and keeps its level in
dBc. The gain deck on the co-simulated sequencer at tt on commit 611c3c8 (/tmp worktree, build/work/v, mid codes)
was run at 100 mV and at 10 mV peak:

| input | gain_db | hd3_dbc | hd5_dbc | run |
|---|---|---|---|---|
| 100 mV | -0.198 | -55.7 | -54.2 | g100 |
| 10 mV | -0.186 | -57.8 | -59.9 | g10 |

A nonlinearity would have dropped both by 20 dB. They fell by 2.1 and 5.7 dB, so most of each harmonic is linear:
the staircase's own timing, which the held-tap read-out turns into 3rd and 5th harmonics wherever the eight steps
are not equally long. The rest (a few dB at 100 mV) is the transconductors' compression, which also shows as 0.012
dB less gain at 100 mV.

**What lowers it.** Equal phase widths and slots (the phase generator's seven-tap window and the drivers' edges at
every corner), which is also what the model's phase skews will carry. The rows do not bound these harmonics; they are
printed beside the gain.

## Source found: the summing amplifier's output stage

The runs below do not bear out the linear explanation above: the steps' timing is not the source, the summing
amplifier is.

**What was seen.** The harmonics are a periodic pattern, not noise. In the production wake run at tt (CI run 12,
last 2 us) every other bin of the 2 us window lies at -83.7 dBc or below, and the complex hd3 and hd5 hold their
phase within 2 deg from 16 to 28 us. Averaged over 15 periods, the eight step levels are an exact sampled sine (within
0.1 mV of 105.9 mV at a common phase). The whole 3rd and 5th harmonic is made in the first 30 ns after each phase
line rises, most of it in the first 15 ns, where the output first dips toward zero (the tap reset) and then
settles to the new level. The flat second half of each step adds nothing.

**Which mechanism.** The tap reset (R2) shorts all three taps in every non-overlap window, so the three
transconductors' output currents stop for about 2.2 ns (from the gap's rise until the next read settles) and then
jump to the next paths' values. The jump, up to 20 uA a side at 100 mV in, is far faster than the summing
amplifier (32 MHz loop), so it lands on the summing nodes, which swing 42 mV a side (84 mV differential) around
0.6 V. The output stage (NMOS W=20 L=0.3 in weak inversion on a 50 uA PMOS load) then moves its current from
19 to 81 uA within each step, so its gm and the loop's settling change with the level that the step carries. The
error of each step is an odd, mainly cubic function of its level, and across eight steps the 3rd and the 5th are
aliases of each other, so both harmonics come out at about the same level. The evidence, run by run:

- Unequal steps do not make it. With ideal phase lines and gap (exactly equal widths, the transistor generator's
  non-overlap, gap and edges at tt) the harmonics stay where they were, and with the tight tolerances the transistor
  generator and the ideal lines read within 0.3 dB of each other (A_tight against T_ref). The transistor generator's
  rising edges lie within 40 ps of the 62.5 ns grid and its falling edges within 3 ps (A_tr2). A Fourier sum of the
  eight-step staircase with those measured step starts gives -78 to -80 dBc, and -66 to -68 dBc with the production
  record's coarser points.
- It is not linear. With tolerances tight enough to trust (below), 10 mV in gives 14 and 21 dB lower hd3 and hd5
  than 100 mV (B10_tight against B_tight), and the transistor generator at the default tolerances gives 14 and
  19 dB lower (A10_tr against A_tr2). The 2 to 6 dB of the earlier 10 mV test above were not reproduced here.
- It lives in navpf_tia. The same circuit with the summing amplifier replaced by a linear one-pole model (60 dB,
  30 MHz, the same Rf) reads -80.7 and -85.2 dBc (T_idtia).
- The tap reset excites it. With the gap held low hd3 falls by 12 dB and hd5 by 4 dB (T_nogap); a gap widened
  from 0.82 to 1.6 ns raises both (T_gapwide). Phase edges of 1.0 ns instead of 0.32 ns (10 to 90%) change
  little (T_edge1).
- Of the amplifier's parts, the output stage sets it. A first-stage branch current of 20 instead of 10 uA, which
  ends the cascode's cut-off at the fold, changes nothing (T_b20). A capacitor across Rf alone (1 and 1.9 pF) gains
  3.5 to 5 dB on hd3 and under 1 dB on hd5. A 75 or 100 uA output stage gains 5 to 7 dB on hd3 and 11 to 15 dB on
  hd5. The two together approach the linear model: 100 uA with 1 pF reads -77.3 and -83.9 dBc (T_out100cf1), the
  summing nodes swing 21 mV a side and the output device's current stays within 67 to 125 uA (P_cure against
  P_ref).

The default tolerances of the whole-circuit benches add an error of their own. The same deck with ideal phase
lines reads -53.9 / -52.3 dBc at the default settings and -56.6 / -53.4 dBc with reltol=1e-4, trtol=1 and no
bypass, a difference vector of about -63 dBc on hd3. After the cure this error dominates, with -63.4 / -71.3 dBc
at the default settings against -77.3 / -83.9 dBc with the tight ones (B_cure against T_out100cf1).

## Runs

All at tt in build/work/hd/runs/NAME (decks in build/work/hd/decks, made by build/work/hd/gen.py; `signoff sim
build/work/hd/trial.toml NAME --corner tt`), trimmed codes bwt=13 wtc=30 wto=29, 100 mV at 2 MHz unless named, the
enables held high from the start (phase_en from 146 ns where the transistor generator runs, its gclk through
clkinv_2 from a 100 ps clock as the co-simulation drives it), the bank started from its steady charge, and eq held
low. Figures are read over the last 2 us with the DFT of meas/navpf_meas.py; the window before agrees within 0.5 dB
in every 100 mV run but B_cure (hd5 0.8 dB), and within 2 dB in the 10 mV runs but A10_tr's hd5. "Tight" is
reltol=1e-4, trtol=1, bypass=0. 10 us runs start from an estimate of the bank's charge; 4.5 us runs start from the
end of B_tight, A_tr2 or A_cure.

| run | change | hd3_dbc | hd5_dbc | gain_db |
|---|---|---|---|---|
| CI run 12, wake | production bench | -54.7 | -53.3 | +0.041 |
| A_tr2 | transistor phase generator, default tolerances, 10 us | -54.4 | -52.8 | +0.044 |
| A10_tr | as A_tr2, 10 mV | -68.1 | -71.4 (window before -77.1) | +0.082 |
| A_tight | as A_tr2, tight, 4.5 us | -56.7 | -53.2 | +0.020 |
| B_ideal | ideal phase lines and gap, default tolerances, 10 us | -53.9 | -52.3 | +0.071 |
| B_tight | as B_ideal, tight | -56.6 | -53.4 | +0.053 |
| B10_def | as B_ideal, 10 mV | -79.0 | -63.6 | +0.086 |
| B10_tight | as B_tight, 10 mV | -70.9 | -74.3 | +0.058 |
| T_ref | as B_tight, 4.5 us | -56.8 | -53.5 | +0.040 |
| T_nogap | T_ref, gap held low | -69.2 | -57.6 | +0.431 (taps change) |
| T_gapwide | T_ref, gap 1.6 ns from 0.9 ns after the fall | -54.2 | -52.0 | -0.045 |
| T_edge1 | T_ref, phase edges 1.0 ns (10 to 90%) | -55.8 | -53.0 | +0.011 |
| T_idtia | T_ref, linear summing amplifier model | -80.7 | -85.2 | +0.033 |
| T_b20 | T_ref, fold branch 20 uA (xmb m=8, xmf m=6) | -57.0 | -54.1 | +0.040 |
| T_cf1 | T_ref, 1 pF across each Rf | -60.4 | -54.3 | +0.034 |
| T_cf2 | T_ref, 1.9 pF across each Rf | -61.8 | -54.0 | +0.024 |
| T_cd2 | T_ref, 1.9 pF across the summing nodes | -60.4 | -48.3 | +0.122 |
| T_out75 | T_ref, output-stage load m=30 (75 uA) | -62.2 | -64.1 | +0.034 |
| T_out100 | T_ref, output-stage load m=40 (100 uA) | -63.8 | -68.4 | +0.031 |
| T_out75cf1 | T_out75 and 1 pF across each Rf | -72.3 | -70.3 | +0.026 |
| T_out100cf1 | T_out100 and 1 pF across each Rf (the change made) | -77.3 | -83.9 | +0.023 |
| B_cure | the proposed change, ideal lines, default tolerances, 10 us | -63.4 | -71.3 | +0.030 |
| A_out100 | A_tr2 with the 100 uA output stage | -65.3 | -66.2 | +0.042 |
| A_cure | A_tr2 with the proposed change | -66.8 | -68.6 | +0.023 |
| A_cure_tight | A_cure, tight, 4.5 us | -77.8 | -83.1 | +0.003 |

A trial with the input pair's tail doubled (m=32) and the fixed fold sinks at 25 uA lost the first stage's
operating point (gain -48.5 dB, T_tail80) and gives no figure. P_ref and P_cure repeat T_ref and T_out100cf1 with
the summing nodes and the output devices' currents saved (equal figures).

## What lowers it

The change, now made in spice/navpf_tia.spice:

| device | before | now |
|---|---|---|
| navpf_tia_core xml1, xml2 (output-stage loads) | w=2 l=2 m=20 mult=20 (50 uA) | w=2 l=2 m=40 mult=40 (100 uA) |
| navpf_tia_fb, new xcfn (outn to iop) and xcfp (outp to ion) | none | sky130_fd_pr__cap_mim_m3_1 w=22 l=22 (about 1 pF across each Rf) |

With the transistor generator and tight tolerances it takes hd3 from -56.7 to -77.8 dBc and hd5 from -53.2 to -83.1
dBc (A_tight against A_cure_tight), as with the ideal lines (T_ref against T_out100cf1). At the default tolerances
the same change reads -66.8 / -68.6 dBc against -54.4 / -52.8 dBc (A_cure against A_tr2), there limited by the
tolerances' own error. The passband gain moves by -0.02 dB (Rf with 1 pF is a pole near 60 MHz). The loop margins
improve at every locked and crossed corner (build/work/hd/runs/stab_*; crossed corners through
build/work/hd/crossed_trial.toml):

| corner | pm_dm before / now (deg) | pm_cm before / now (deg) |
|---|---|---|
| tt | 86.2 / 106.4 | 80.1 / 89.6 |
| ss_cold | 90.2 / 113.9 | 86.1 / 96.8 |
| ff_hot | 82.5 / 98.0 | 74.2 / 82.9 |
| ss_cold_hv | 93.0 / 114.5 | 89.0 / 98.6 |
| ff_hot_lv | 74.4 / 94.7 | 73.6 / 83.7 |
| ss_cold_rclow | 71.2 / 95.7 | 69.2 / 82.5 |
| ff_hot_rchigh | 92.2 / 109.0 | 84.1 / 93.1 |

The output stage draws 98 uA more at tt (the summing amplifier's operating point with its real loads,
build/work/hd/runs/op_*). The first-stage output rises by 43 mV at tt and 39 mV at ss_cold, and the PMOS cascode
keeps 0.44 V above saturation at ss_cold. The branch source xmb1 keeps only 75 mV at ss_cold, with or without the
change.

With the change in place, on the lean phase generator (worktree runs build/work/pg/*2_*, `signoff sim` one bench
at one corner): iact 691.0 uA at tt (gain bench, against 592.7 before), ipd 0.298 uA at ff_hot, pm_dm 106.4,
113.9 and 98.0 deg and pm_cm 89.6, 96.8 and 82.9 deg at tt, ss_cold and ff_hot, input noise unchanged (53.7, 47.8
and 65.3 nV/rtHz). The production bench's wake run reads hd3 -64.5 dBc and hd5 -72.7 dBc at tt (trim2_tt, against
-53.3 and -51.1 dBc without the change on the same generator), at the floor that its default tolerances set. CI's
figures at every corner are in the README.

A bench that reads hd3 or hd5 below about -63 dBc needs tighter tolerances than the production bench's.

The production bench had a second, smaller source of unequal steps of its own. The co-simulated sequencer sees
clk16 only at the simulator's time points, and with clk16's 1 ns edges gclk followed it 0.07 to 0.55 ns later, a
different amount each cycle (build/work/pg/lag): the phase lines' rising edges spread over 0.35 ns (standard
deviation 0.11 ns) about the clock grid (trim2_tt, 6 MHz run). The co-simulation's benches now give clk16 20 ps
edges through the same 20.5 ns crossing (benches/include/seq_cosim.sp).

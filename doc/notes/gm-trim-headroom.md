# Gm trim: pair and splitter out of saturation at the fast corners

**What failed.** The Gm block deck put the weight-trim cells' pair and shares below vdsat at the fast corners
(trim_pair_margin_v and share_margin_v, both cells alike): -0.011 / -0.112 V at ff_hot, -0.021 / -0.167 V at
ff_hot_lv and 0.012 / -0.114 V at ff_hot_rchigh. The codes are chosen at 27 C and 1.8 V, where both are saturated.
In triode a share's current follows its own drain voltage, so the split that a code gives moved with the summing
nodes' swing at each tap reset and with temperature. The cell's sizing comment said that the shares stop at L=4
because a longer share lifts da into the pair's headroom at ff_hot, but at L=4 neither device was saturated there.

**Cause.** A conducting share has its gate at vss, its source at the pair drain da and its drain at a summing node
(0.6 V in the deck). It saturates only while da exceeds 0.6 V by its vdsat, and da is the share's own Vsg, so the
condition is roughly |Vth| above 0.6 V plus vdsat. The LVT share does not have that threshold at ff and 85 C. Its
geometry cannot help, because a larger Vsg comes with a larger vdsat. Scratch decks on the deck's netlist
(build/work/u12/probe, ff_hot, the old cell with W=0.84) read a share margin of -0.122, -0.107 and -0.098 V at
L=2, 4 and 8. A standard-threshold share went the other way: at ff_hot_lv da rose to 1.09 V, the shares had
+0.31 V and the pair -0.35 V. The pair itself left the window too: sa - 0.6 V was 0.33 V at ff_hot_lv, against
0.52 V for the two vdsat.

## Fix

The window is widened from both ends and da is placed inside it.

- The conducting shares' gates sit at vgl instead of vss: a contract PMOS on the tail line into 51 kOhm of
  high_po, one per cell. vgl is 0.16 V at ss_cold, 0.22 V at tt and 0.29 V at ff_hot, so it lifts da most where
  the threshold is lowest. The code drivers pull down to vgl, and the always-crossed share's gate is vgl.
- The pair is LVT W=6 L=0.75 (was W=3 L=0.35). The longer channel raises |Vth|, so sa stands 0.15 V higher
  (ff_hot_lv), and the width keeps its vdsat near 0.16 V.
- The tail is half (m=3 strings, 0.68 of a unit's current) and the shares are twice as wide (W=0.84 L=4), so
  each share runs at a quarter of the former current density and both vdsat fall.

The lengths were checked on the final cell (scratch decks, build/work/u12/probe). At ff_hot a share of L=8 lifts
da by 60 mV, which takes the pair from 0.048 to -0.011 V while the shares gain 16 mV, and one of L=2 spreads 1.6
times as far under mismatch, so L=4 stays. A pair of L=0.35 would have -0.070 V at ff_hot_lv, and one of L=1 leaves
the trim tail 11 mV over vdsat at ss_cold_rclow (33 mV at L=0.75).

The degeneration is unchanged (l=39 and 61): the trim is 0.79 and 0.56 gm_u at tt, as before.

## Mismatch

Each share carries 47 nA at tt with gm/I of 15 /V and a threshold sigma of 3.2 mV, so a share spreads by about
4.8%, against 4.6% for the former share (10 /V, 4.5 mV at twice the current density). The segmented top bits are
unchanged, so the argument of the note on the trim's steps under mismatch holds. The mismatch deck
(`signoff sim signoff/navpf.toml blk_gm_mc --corner tt --samples 30`, build/work/u12/s_gmmc_tt) reads a largest
step of 0.213% (wtc_step_mc) and 0.196% (wto_step_mc) against 0.189% and 0.192% for the former cell, and a
smallest step of 0.072% and 0.076%, so every sample is monotonic.

## Figures

Gm block deck before (commit 8e7b604: build/work/u12/base_gm_C, ff_hot_rchigh in an export of that commit) and
after (commit 5d86884: build/work/u12/u_gm_C), `signoff sim signoff/navpf.toml blk_gm --corner C --out ...`
(benches/crossed.toml for the crossed corners). Margins are the least of the two cells.

| corner | pair / share before (V) | pair / share after (V) | share at vcm (V) | trim tail before / after (V) | steps wtc / wto (%) | range wtc / wto (%) |
|---|---|---|---|---|---|---|
| tt | 0.096 / 0.045 | 0.148 / 0.209 | 0.190 | 0.397 / 0.297 | 0.147 / 0.148 | -4.69 .. +4.55 / -4.73 .. +4.59 |
| ss_cold | 0.173 / 0.217 | 0.231 / 0.318 | 0.330 | 0.175 / 0.081 | 0.147 / 0.149 | -4.68 .. +4.53 / -4.75 .. +4.60 |
| ff_hot | -0.011 / -0.112 | 0.049 / 0.127 | 0.086 | 0.579 / 0.484 | 0.144 / 0.144 | -4.58 .. +4.44 / -4.62 .. +4.47 |
| ss_cold_hv | 0.165 / 0.274 | 0.215 / 0.394 | 0.319 | 0.461 / 0.365 | 0.147 / 0.147 | -4.70 .. +4.55 / -4.71 .. +4.56 |
| ff_hot_lv | -0.021 / -0.167 | 0.076 / 0.043 | 0.084 | 0.306 / 0.206 | 0.150 / 0.151 | -4.77 .. +4.62 / -4.84 .. +4.69 |
| ss_cold_rclow | 0.161 / 0.220 | 0.221 / 0.324 | 0.399 | 0.126 / 0.033 | 0.148 / 0.151 | -4.70 .. +4.56 / -4.82 .. +4.67 |
| ff_hot_rchigh | 0.012 / -0.114 | 0.069 / 0.117 | 0.003 | 0.669 / 0.562 | 0.147 / 0.147 | -4.69 .. +4.54 / -4.70 .. +4.55 |

The deck holds the summing nodes at 0.6 V. The summing amplifier holds them at vcm, 0.53 to 0.72 V over the
corners, so the deck also prints the share margin at vcm (share_margin_vcm_min_v). It is least at ff_hot_rchigh,
where vcm is 0.72 V: 3 mV.

The trim's input adds to the tap capacitance: cin_tap1_ff 53.1 fF against 47.0 fF at tt, cin_tap0_ff 39.4
against 33.7 fF, tap 2 unchanged (31.5 fF). The production procedure takes the tap share a from these figures.
At tt the two cells' tails draw 11.4 uA less and their vgl branches 8.8 uA, 2.6 uA less in all.

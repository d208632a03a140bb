# Gm trim: steps under mismatch

**What failed.** With each device drawing its own mismatch (blk_gm_mc, 30 fixed-seed samples at tt), the weight
trim's largest step reached 0.459 % on the centre tap (wtc_step_mc, 20 of 30 samples over 0.25 %) and 0.804 % on the
outer tap (wto_step_mc, 30 of 30 over), and the trim was not monotonic in most samples (CI run 8, equal to CI run 7).
This first trim cell is attempt 1. Without mismatch the same cell met its steps at every corner (0.144 % and 0.203 %
at most).

**Cause.** The splitter's shares (pfet_01v8 W=0.42 L=0.2, 2.9 uA over 64 shares a side at tt) ran in weak
inversion. The kit draws only a threshold shift, sigma = 5.86 mV um / sqrt(W L mult), so 20 mV for one share, and a
share's current moves by gm/I times that shift. With gm/I about 17 /V (the kit's model at this operating point) one
share spreads by about 34 %, and a group of 2^b shares drawn as one instance by 34 % / sqrt(2^b). At the carry from 31
to 32 the step swaps the straight and crossed groups of bit 5 against those of bits 0 to 4, so its error carries the
spread of 126 shares on each pair side, about 1.3 LSB (sigma, an estimate from these figures) against a step of one
LSB. The largest steps sat at the major carries (codes 32, 16, 48).

## Levers and their limits

We measured candidate shares alone (64 on and 64 off, gate at 0 V, drain at 0.6 V, fed by the trim tail's current)
in a scratch deck under build/work/trim/dev, then in the Gm block deck. Three limits bound the share:

- Every share's drain sits on a summing node, so its width adds junction and overlap capacitance there. Shares of
  W=1.68 (pfet_01v8, L=0.2) cut stab's pm_dm at tt from 63.0 to 59.5 deg, under its 60 deg, so W stays 0.42.
- The share's Vsg sets the pair drain (da). At ff_hot the trim pair's drain must stay about 0.73 V or lower to
  keep the pair saturated (the first cell had 5 mV to spare there), so pfet_01v8 at L=0.5 and longer, whose Vsg is
  0.99 V and more at tt, does not fit.
- A share with its gate at 0 V and its drain at 0.6 V saturates only while its threshold exceeds about 0.6 V. A long
  LVT share in moderate inversion therefore runs in triode at ff_hot, where its gate-drain capacitance loads the
  summing nodes.

So the shares are long LVT devices of the first width, in moderate inversion from twice the first tail current,
and the top two bits are three equal segments of 16 shares (thermometer coded by a NOR2 and a NAND2), so that a
major carry swaps 16 shares against 15 rather than 32 against 31. The outer tap's trim gm is made smaller (a longer
degeneration, passed by navpf_gm as ldeg) so that both taps get the same relative step.

## Attempts

Runs of 2026-12-21, `signoff sim signoff/navpf.toml BENCH` at the corner named (crossed corners through
benches/crossed.toml), run folders under build/work/trim/.

| attempt | trim cell | blk_gm steps, wtc / wto | blk_gm_mc, 30 samples: largest step wtc / wto | result |
|---|---|---|---|---|
| 1 | pfet W=0.42 L=0.2 shares, binary, 0.75 gm_u on both taps | 0.144 / 0.203 % (ss_cold) | 0.459 / 0.804 %, not monotonic | CI run 8, missed |
| 2 | LVT W=0.42 L=4 shares, four times the tail (m=12), two segmented bits | 0.140 / 0.140 % (tt) | 0.166 / 0.238 % (outer tap still at 0.75 gm_u in the mismatch deck) | a2_tt, a2_mc; rejected |
| 3 | LVT W=0.42 L=4 shares, twice the tail (m=6), two segmented bits, outer tap 0.56 gm_u | 0.148 / 0.146 % (tt), 0.155 / 0.153 % (ss_cold) | 0.189 / 0.192 %, monotonic in all 30 | f_*, f_mc; kept |

Attempt 2 met the steps under mismatch, but at four times the current the shares sat 0.11 V into triode at ff_hot,
the trim pair 75 mV under its vdsat, and the range fell to +-3.84 % at ff_hot (limit +-4 %). Two variants were
then run on the block decks only, without the mismatch deck: LVT shares of W=1.68 L=3 (the pair recovered, but
the shares went further into triode, and at ff_hot the summing amplifier's pole fell from 50.6 to 24.3 MHz, stab
and blk_tia, runs a2btia_*), and the pfet_01v8 W=1.68 L=0.2 share above (pm_dm 59.5 deg at tt, run a3tia_tt).

Attempt 3 was first run with the outer degeneration at l=58 (0.189 / 0.200 %, run a4b_mc) and then at l=61, the
cell kept (run f_mc). Its smallest steps under mismatch are 0.106 % (wtc) and 0.076 % (wto).

## The kept cell

| corner | wtc step | wto step | range wtc | range wto |
|---|---|---|---|---|
| tt | 0.148 % | 0.146 % | -4.72 .. +4.57 % | -4.66 .. +4.51 % |
| ss_cold | 0.155 % | 0.153 % | -4.94 .. +4.78 % | -4.89 .. +4.74 % |
| ff_hot | 0.135 % | 0.133 % | -4.30 .. +4.17 % | -4.25 .. +4.12 % |
| ff_hot_lv | 0.136 % | 0.135 % | -4.34 .. +4.20 % | -4.32 .. +4.19 % |
| ss_cold_rclow | 0.154 % | 0.153 % | -4.90 .. +4.75 % | -4.89 .. +4.74 % |

Headroom printed by the Gm block deck (margin over vdsat at mid codes, both trim cells alike):

| corner | tail | pair | share | sink |
|---|---|---|---|---|
| tt | 0.397 V | 0.096 V | 0.045 V | 0.343 V |
| ss_cold | 0.175 V | 0.173 V | 0.217 V | 0.415 V |
| ff_hot | 0.579 V | -0.011 V | -0.112 V | 0.268 V |
| ff_hot_lv | 0.306 V | -0.021 V | -0.167 V | 0.283 V |
| ss_cold_rclow | 0.126 V | 0.161 V | 0.220 V | 0.390 V |

At the fast corners the trim pair sits at the edge of saturation (the first cell had +5 mV at ff_hot) and the
shares run in triode. Their drains see the same summing-node voltage, so the split still follows the share count,
but they couple iop and ion. Stab and blk_tia on the last commit with these files read pm_dm 63.2 deg at tt (63.0
before) and 66.5 deg at ff_hot (64.0), the summing amplifier's pole 42.9 MHz at ff_hot (50.6) and Zt at 2 MHz
4710.2 Ohm (4712.9), runs ftia_* against basetia_*.

The gain bench at tt (kit-cell sequencer, mid codes, run gain_tt_clean, 17.4 CPU-minutes) reads gain_db -0.0048 dB,
gain_drift_db 0.017 dB, iact_ua 593.4 uA, hd3_dbc -49.8 and hd5_dbc -53.5 dBc and no phase-order errors. The same
bench on the last commit (run gain_tt_head) reads -0.0043 dB, 0.019 dB, 581.7 uA, -49.6 and -53.6 dBc.

The cell has 80 MOSFETs against 68 (4 more share groups and 8 more driver devices), so 24 more in the whole circuit.
The transconductors draw 372.9 uA at tt (361.3 before), and each tap's input capacitance is within 0.2 fF of
before. The shares' node da now has about 240 fF against 40 fF, a pole near 48 MHz at tt (about 235 MHz before,
scratch deck), which lags the trim's part of a tap's gm by 7 deg at 6 MHz. At the codes that the trim procedure
picks that part is under 1 % of the tap.

# Gm: tails and sinks carry one current

**What failed.** The transconductors' tails and sinks did not carry one current. The Gm block deck read
idc_sum_ua (tails minus sinks into the summing nodes, held at 0.6 V) of -6.8 uA at tt, -14.1 uA at ss_cold and
-32.9 and -29.0 uA at ff_hot_lv and ss_cold_rclow. The difference flows through Rf, so the summing nodes sat up to
34 mV under the outputs' common mode (tia block deck), and at ff_hot_lv the unit pair kept 0.095 V of headroom.

**Cause.** The sinks copy the core's NMOS diode vbn_gm at the summing-node voltage. The tails copy the PMOS diode
vbp_gm, which was fed by two more copies of the sink device (XMCT). Two drain voltages differed from their
references (operating point of the block deck on commit 8e7b604, scratch copy under build/work/u12/probe):

| corner | vbp_gm, the drain of XMCT | a sink at 0.6 V | an XMCT copy | tail Vsd against the diode's | a tail |
|---|---|---|---|---|---|
| tt | 0.45 V | 4.35 uA | 4.30 uA | 0.77 against 1.35 V | 4.26 uA |
| ss_cold | 0.25 V | 2.95 uA | 2.82 uA | 0.45 against 1.37 V | 2.78 uA |
| ff_hot | 0.63 V | 6.24 uA | 6.26 uA | 1.07 against 1.35 V | 6.24 uA |

At 1.62 V the line sits lowest, XMCT nears triode, and the tails lose 6 to 9%. The line cannot be held at the
summing-node voltage by a cascode, because vbp_gm is below it at every corner but ff_hot.

## Fix

Both in navpf_bias, with the ports unchanged.

- The diode XMCP reaches vbp_gm through two copies of the pair device (XMCL) with their gate at vcm, so its drain
  sits near the tails' (vdda - sa) and not at its own gate. Alone, this leaves idc_sum_ua at -3.5 uA (tt),
  -9.7 uA (ss_cold) and -28.9 uA (ff_hot_lv), because XMCT still works at vbp_gm.
- A servo trims the line. A half unit (a tail on vbp_gm, a pair copy with its tap at vcm, a sink on vbn_gm)
  compares the two currents at its middle node rx. A 5-transistor amplifier (LVT pair, W=4 L=1 NMOS mirror)
  compares rx with vcm and adds its output current to the diode's, through a switch that opens in power-down.
  Its tail is two contract PMOS in series on the tail line, about a fifth of the line's current, which bounds
  the correction and the overshoot while the line starts. At rx, 0.3 pF with 100 kOhm in series sets the loop.

The reference is vcm because the summing amplifier holds its summing nodes there when no current flows in Rf.
The tails now carry the sink's current at the real voltages, which is also closer to the core's own branch
current, so the constant-gm argument holds better than before. The taps' gm rises by 0.04 dB at tt, 0.01 dB at
ff_hot and ff_hot_rchigh, 0.10 to 0.12 dB at ss_cold and ff_hot_lv and 0.16 dB at ss_cold_rclow, the corners where
the tails had lost most.

## Figures

Gm block deck before (commit 8e7b604, build/work/u12/base_gm_C) and after (commit 5d86884,
build/work/u12/u_gm_C), and the tia block deck (build/work/u12/b_tia_C on an export of 8e7b604, build/work/u12/f_tia_C),
with `signoff sim signoff/navpf.toml BENCH --corner C --out ...`, benches/crossed.toml for the crossed corners.

| corner | idc_sum_ua before | after, nodes at 0.6 V | vcm | after, nodes at vcm | summing node less output CM, before / after |
|---|---|---|---|---|---|
| tt | -6.8 uA | 1.3 uA | 0.619 V | 0.8 uA | -8.9 / +1.4 mV |
| ss_cold | -14.1 uA | 0.3 uA | 0.588 V | 0.6 uA | -19.4 / +1.1 mV |
| ff_hot | 0.1 uA | 2.9 uA | 0.642 V | 1.4 uA | -1.2 / +2.0 mV |
| ss_cold_hv | -1.9 uA | 2.5 uA | 0.676 V | 1.0 uA | -4.5 / +1.8 mV |
| ff_hot_lv | -32.9 uA | -3.7 uA | 0.558 V | -2.1 uA | -34.2 / -1.6 mV |
| ss_cold_rclow | -29.0 uA | -3.0 uA | 0.525 V | -1.0 uA | -28.4 / -0.8 mV |
| ff_hot_rchigh | 2.5 uA | 4.4 uA | 0.716 V | 1.5 uA | -0.2 / +2.7 mV |

With the nodes at 0.6 V the sinks sit 0.04 to 0.12 V away from the half unit's, and their output conductance
shows: 3.0 to 4.4 uA at the corners where vcm is farthest from 0.6 V. The deck prints both (idc_sum_ua,
idc_sum_vcm_ua) and their magnitudes for rows (idc_sum_abs_ua, idc_sum_vcm_abs_ua). The whole circuit sees the
second, as the tia block deck with the transconductors shows.

Bias block deck (build/work/u12/b_bias_C before, v_bias_C after) and the servo's loop gain at the bias deck's
operating point, broken at the amplifier's input (scratch deck build/work/u12/bset/loop2_C.sp, from q_bias_C with
130 gates on the line). The deck's load on vbp_gm is now 132 gates: the trim cells' 48 series devices and their
two low-level devices besides the 82 tails.

| corner | settling after bias_en, before / after | loop at DC | crossover | phase margin |
|---|---|---|---|---|
| tt | 0.88 / 0.98 us | 25.6 dB | 2.3 MHz | 70 deg |
| ss_cold | 1.07 / 1.33 us | 25.5 dB | 1.8 MHz | 74 deg |
| ff_hot | 0.74 / 0.74 us | 24.1 dB | 2.9 MHz | 68 deg |
| ss_cold_hv | 0.98 / 1.18 us | 27.9 dB | 2.1 MHz | 73 deg |
| ff_hot_lv | 0.75 / 0.82 us | 18.1 dB | 2.3 MHz | 76 deg |
| ss_cold_rclow | 0.90 / 1.04 us | 22.5 dB | 2.4 MHz | 70 deg |
| ff_hot_rchigh | 0.84 / 0.96 us | 26.4 dB | 2.1 MHz | 76 deg |

Every line settles inside the sequencer's 1.5 us wait. The least margin is 0.17 us (ss_cold, 0.43 us before).
The bias block draws 6.5 uA more at tt (39.5 against 33.0 uA), and its power-down current stays under 0.16 nA.

## Attempts on the servo's dynamics

The first servo took its amplifier's tail from the 10 uA reference line (2.5 uA) and had 1 pF at rx. In the bias
block deck at ss_cold (scratch copies in build/work/u12/bset) the line overshot by 25% and settled in 1.65 us.
While the line slews down from vdda, the half unit's sink is on and its tail is not, so rx falls to vss. The
amplifier then sinks its whole tail into the diode until rx has charged back. With the tail on the line (about a
tenth or a fifth of its current) the overshoot fell to 4 to 7%, but the capacitor at rx traded the margin against
the return of rx: 0.2 pF gave 40 to 52 deg and 1.37 us, 0.45 pF 54 to 66 deg and 1.63 us (ss_cold). The 100 kOhm
zero gave 68 to 76 deg with 0.3 pF and 1.32 us.

## Other benches on the change

| bench | before | after | run |
|---|---|---|---|
| stab pm_dm / pm_cm, least over the seven corners | 94.7 / 82.5 deg | 95.7 / 83.8 deg | b_stab_C, f_stab_C |
| bias_start core_to_ref (tt, ss_cold, ff_hot) | 1.76, 1.20, 2.52 | 1.76, 1.20, 2.52 | v_bst_C |
| noise at tt | 53.72 nV/rtHz | 53.10 nV/rtHz | b_noise_tt, f_noise_tt |
| pd ipd at ff_hot | 0.298 uA (CI run 16) | 0.297 uA | f_pd_ff_hot |
| gain bench iact at tt | 690.8 uA (CI run 16) | 702.5 uA | f_gain_tt |

## Production bench at tt

`signoff sim signoff/navpf.toml trim --corner tt --out build/work/u12/trim_tt` on the repaired blocks (commit
d190969's circuit), against CI run 16:

| figure | CI run 16 | repaired |
|---|---|---|
| codes wtc / wto / bwt | 30 / 29 / 12 | 29 / 29 / 12 |
| gain at 2 MHz | -0.130 dB | -0.123 dB |
| hr3 / hr5 | 65.3 / 71.9 dB | 72.0 / 70.1 dB |
| bw | 101.4 kHz | 101.7 kHz |
| rej500 | 18.01 dB | 17.99 dB |
| wake | 7.69 us | 7.88 us |
| ready after the output settles | 6.95 us | 6.76 us |
| hd3 / hd5 of the carrier | -63.7 / -73.0 dBc | -67.7 / -85.8 dBc |

hr3 and hr5 still moved by 1.1 and 1.4 dB between the last two windows of the 6 and 10 MHz runs. Near -63 dBc and
below, the carrier's harmonics rest on the bench's default tolerances, so their change is not resolved here.

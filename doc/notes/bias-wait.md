# Bias settling against the sequencer's wait

**What failed.** With the constant-gm core the bias lines settle in 1.41 us (tt), 1.75 us (ss_cold) and 1.16 us
(ff_hot) after bias_en (bias block deck, t_settle_us), against 0.56 us before. The sequencer still enabled the
common-mode loop 16 gclk cycles (1 us) after bias_en and the phases 0.5 us later, so at ss_cold the summing amplifier
and the transconductors started before their bias had settled. No row failed, but the wake-up at ss_cold grew from
11.8 to 13.6 us and ready rose only 0.59 us after the output had settled (wake bench, CI run 7).

**Cause.** The last line to settle is the tail line vbp_gm. In power-down it is clamped to vdda, and after bias_en
it has to fall by about 1.4 V at ss_cold through the gates of the 82 Gm tails and the trim cells' 48 series devices
plus 0.2 pF of wire. It was pulled down by one copy of the sink device, so by the core's own current (2.95 uA at
ss_cold), and it could start only once the core had started (about 0.3 us). A scratch copy of the bias block deck
that records the four line currents (build/work/startup/bw_ss, ss_cold) shows vbn_gm within 1% after 0.7 us and
vbp_gm slewing from 0.4 to 1.1 us, then reaching 1% at 1.75 us. A stronger start-up device only reached 1.70 us,
because the start-up was not the slow part.

**Fix.** Both devices of the tail line (the sink copy XMCT and the PMOS diode XMCP) are now two copies each
(m = 2). The line keeps its voltage and the tails their current, and the line slews at twice the current. The
sequencer waits 24 gclk cycles (1.5 us) for the bias instead of 16 and still starts the phases 8 cycles after the
loop; ready moves by the same 8 cycles (READY_AT 232).

Bias block deck after the change (build/work/startup/bias_*, 2026-12-21 16:15), settling to 1% of every line's
current after bias_en, against the 1.5 us wait:

| corner | t_settle (us) | margin to the wait (us) | tail line current (uA) |
|---|---|---|---|
| tt | 0.88 | 0.62 | 4.27 |
| ss_cold | 1.07 | 0.43 | 2.81 |
| ff_hot | 0.74 | 0.76 | 6.23 |
| ss_cold_hv | 0.98 | 0.52 | 3.29 |
| ss_cold_rclow | 0.90 | 0.60 | 3.70 |
| ff_hot_lv | 0.75 | 0.75 | 5.29 |
| ff_hot_rchigh | 0.84 | 0.66 | 4.59 |

Before the change the crossed corners read 1.60, 1.44, 1.18 and 1.35 us (same order, build/work/startup/bias0_*).
The core's start-up is unchanged: row bias_start reads 1.76 (tt), 1.20 (ss_cold), 2.52 (ff_hot), 1.34 (ss_cold_hv)
and 2.29 (ff_hot_lv), with the core started 0.56 to 0.71 us after bias_en (build/work/startup/start_*). The block's
power-down current rises by under 5 pA (ipd_bias_na 0.132 at ff_hot).

The price is the second copy's current on the tail line: about 2.8 (ss_cold), 4.3 (tt) and 6.2 uA (ff_hot) more
supply current. A third copy would have put the settling near 0.8 us at ss_cold for another 6 uA at ff_hot, where
row iact has the least room.

The phases now start 32 cycles (2.0 us) after bias_en, 0.5 us later than before, and the assist was changed at the
same time (doc/notes/gain-settling.md). Wake bench on the new circuit (co-simulated sequencer, 2026-12-21):

| corner | t_wake_us | t_ready_us | ready_margin_us | amp_final_drift_pct | phase_errors | CPU (min) | run |
|---|---|---|---|---|---|---|---|
| tt | 7.70 | 14.65 | 6.95 | -0.005 | 0 | 22.0 | build/work/startup/wake_tt, 16:17 to 16:39 |
| ss_cold | 4.90 | 14.65 | 9.74 | 0.008 | 0 | 25.1 | build/work/startup/wake_ss, 15:48 to 16:13 |
| ff_hot | 7.63 | 14.65 | 7.02 | -0.001 | 0 | 26.2 | build/work/startup/wake_ff, 16:42 to 17:08 |

Ready now rises at least 6.9 us after the output has settled, against 0.59 us at ss_cold before.

# Gain bench at ss_cold: the gain still rising at 11 us

**What failed.** Row gain_settled bounds the change of the passband gain from the 9 to 10 us window to the 10 to
11 us one at +-0.02 dB. CI run 8 read 0.019 dB at tt, 0.068 dB at ss_cold and 0.002 dB at ff_hot (mid codes). This
is attempt 1.

## Cause

We reran the gain deck at ss_cold to 16 us with the bank capacitors, the bias lines, the summing nodes and the
outputs saved (scratch copy with the sequencer co-simulated, build/work/startup/diag_base_ss, 2026-12-21 15:25,
with the sequencer, bias and input resistors of CI run 8). Over 0.5 us windows:

- The bank's fundamental (the 8 paths' differential voltages projected on the carrier) was 87.0 mV when the assist
  ended (6.33 us) and rose to 92.6 mV at 15.5 us. Its increment shrank by a ratio of 0.89 every 0.5 us from 7 to
  16 us, a single time constant of 4.3 us, which is the bandwidth's at mid codes (about 74 kHz).
- The gain minus the bank's amplitude in dB (the read-out, transconductors and summing amplifier) held at
  0.51 +- 0.01 dB from 6.5 to 15.5 us, while the bank's common mode rose from 0.460 to 0.496 V.
- From 2.5 us on the bias lines held within 0.4 mV, the outputs' common mode within 0.3 mV and the summing nodes'
  common mode within 3 mV.

So there is no second, slow component: the whole drift is the bank's own settling after the assist. The assist
left the bank 6.7% short of its settled amplitude (93.35 mV by extrapolation), and that residue decays with the
bandwidth's 4.3 us. The assist shorted only the 12-unit assist section, 40% of Rin at code 15, so its time
constant at ss_cold was about 1.7 us and 4.5 us of it gave only 2.6 time constants.

The settled gain at ss_cold, mid codes, lies near -0.09 dB on this circuit (bank amplitude extrapolated, plus the
read-out's 0.51 dB), against -0.34 dB read at 11 us.

## Attempts

The bypass switches of the assist now run from the pin to the ninth unit of the assist section, so 3.5 units stay
in while assist is high at every code (2.06 kOhm, 18% of Rin at code 15, at tt; blk_rin's assist_tau_ratio 0.19
instead of 0.42). The bandwidth law with assist low is unchanged (bwt_step 3.72, 3.70 and 3.71% at tt, ss_cold and
ff_hot, build/work/startup/rin_*). Through so little R the bank heads for a state about 3% above the settled one,
because the three reads' charge loss falls with R, so the assist's length sets where it ends.

| attempt | assist | gain_drift_db | run |
|---|---|---|---|
| 1 | 12 units shorted (40% of Rin), 4.5 us | 0.068 (ss_cold), missed | CI run 8 |
| 2 | 3.5 units left in, 4.5 us | -0.033 (ss_cold), missed: the bank reached 2.9% above its settled amplitude and fell back | scratch, build/work/startup/v1_ss, 15:28 |
| 3 | 3.5 units left in, 2.75 us | 0.009 (ss_cold), -0.006 (tt) | scratch, build/work/startup/v2_*, 15:38 |
| 3, final | 3.5 units left in, 3 us | 0.006 (ss_cold), -0.011 (tt), -0.013 (ff_hot), met | gain bench, build/work/startup/gain_*, 15:48 to 16:46 |

Attempts 2 and 3 ran a scratch copy of the gain deck with the sequencer co-simulated and the bias change of
doc/notes/bias-wait.md (phases 0.5 us later). From them the assist's time constant at ss_cold is about 0.9 us, so we
set the length between the two measured ones, at 3 us (ASSIST_LEN 48): there the bank ends about 0.6% short at
ss_cold, while at tt and ff_hot it ends 1.8 and 2.6% high and decays faster (3.2 and 2.7 us).

## Result

Gain bench on the final circuit, kit-cell sequencer, mid codes, 2026-12-21:

| corner | gain_db | gain_drift_db | iact_ua | hd3_dbc | hd5_dbc | phase_errors | CPU (min) | run |
|---|---|---|---|---|---|---|---|---|
| tt | 0.084 | -0.011 | 597.4 | -52.5 | -51.1 | 0 | 18.2 | build/work/startup/gain_tt, 16:07 to 16:25 |
| ss_cold | -0.127 | 0.006 | 450.1 | -48.4 | -49.1 | 0 | 17.5 | build/work/startup/gain_ss, 15:48 to 16:06 |
| ff_hot | -0.312 | -0.013 | 787.8 | -56.3 | -51.9 | 0 | 20.5 | build/work/startup/gain_ff, 16:26 to 16:46 |

At ss_cold the gain is flat from 5 us (0.5 us windows within -0.124 to -0.140 dB up to 11 us). The drift is now
largest at ff_hot, where the row is met with 37% to spare. The transconductors, trim cells and summing amplifier
were being changed by other work during these runs, so the gain and iact figures include that work; the supply
current at ff_hot (787.8 uA against 800) is the row with the least room.

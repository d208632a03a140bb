# TIA: compensation for low poly R and MIM C

**What failed (attempt 1).** The first crossed-corner runs on the constant-gm bias (build/work/int/x_*, 2026-12-21 12:45 to
12:49, blocks of commit d215397) read pm_dm at 49.6 deg at ss_cold_rclow and 56.0 deg at ff_hot_lv, against at
least 60 deg. The locked corners met with 5 to 7% to spare (63.0, 63.7 and 64.0 deg at tt, ss_cold and ff_hot,
CI run 8). The compensation was Cc = 0.8 pF (MIM 16 x 25 um) with Rz = 2 kOhm (high_po w=1.41 l=7.5).

## Cause

We split the differential loop gain of the stab bench into the feedback factor beta (summing node over the
output, from the voltage injection) and the amplifier's part T/beta (build/work/tia/x4_*, 15:36, the old
compensation):

| quantity | tt | ss_cold_rclow |
|---|---|---|
| gm1 (input device) / gm2 (output device) | 0.26 / 0.84 mS | 0.30 / 0.77 mS |
| output-device current | 46 uA | 34 uA |
| crossover | 30.2 MHz | 38.1 MHz |
| beta at DC, its pole | 0.84, 190 MHz | 0.88, 214 MHz |
| phase of beta at the crossover | -9 deg | -10 deg |
| phase of T/beta at the crossover | -111.5 deg | -124.4 deg |

The summing node costs only 9 to 10 deg, so a capacitor across Rf has little to correct (0.1 and 0.2 pF gave
0.5 and 1.0 deg). The loss is in the amplifier: 21 to 34 deg beyond the integrator's 90, from the output pole
gm2/CL (an estimate of about 60 MHz at tt, with gm2 into 2 pF and the output's own capacitance) that the 2 kOhm
nulling resistor did not cancel. With Rz - 1/gm2 near 0.8 kOhm its zero sat near 240 MHz.

Three things work against the margin at ss_cold_rclow:

- The crossover goes as gm1/Cc. Cold weak inversion raises gm1, and low MIM C lowers Cc by 11%.
- The zero goes as 1/(Rz Cc), so low R and low C together move it up by about a quarter.
- The output pole gm2/CL does not follow the passives. At 1.62 V the output device carries less current (34 uA
  against 46 uA at tt and 50 uA at ff_hot), because the transconductors' sinks exceed their tails at the low-R
  crossings and the excess flows through Rf from the outputs.

The passives alone are worth about 18 deg. ss_cold and ss_cold_rclow differ only in poly R and MIM C and read 63.4
and 45.5 deg in one run (15:40). The supply is worth about 8 deg at ff (ff_hot 66.5, ff_hot_lv 58.4 deg, same run).

## Attempt 2: zero on the output pole, placed for the low corner

We swept Rz and Cc on a copy of the stab bench that holds several amplifiers side by side, each with its own
transconductors and probes (build/work/tia/x, a configuration that includes benches/crossed.toml; two analysis
variants used ideal capacitors, the design uses the kit's MIM). Figures of one run (15:39 to 15:40), in deg, with
the change of Zt at 2 MHz at tt:

| Rz, Cc | tt | ss_cold_rclow | ff_hot_lv | ss_cold_hv | least gain margin | Zt at 2 MHz |
|---|---|---|---|---|---|---|
| 2.0 kOhm, 0.81 pF (before) | 59.5 | 45.5 | 58.4 | 66.7 | 16.3 dB | 0 |
| 4.6 kOhm, 0.81 pF | 78.1 | 63.0 | 71.2 | 88.8 | 18.4 dB | -0.018 dB |
| 5.5 kOhm, 0.81 pF | 82.9 | 67.8 | 75.2 | 89.1 | 16.1 dB | -0.024 dB |
| 6.3 kOhm, 0.81 pF | 86.5 | 71.8 | 79.0 | 84.5 | 14.2 dB | -0.030 dB |
| 4.6 kOhm, 0.91 pF | 82.1 | 67.2 | 74.4 | 93.0 | 18.5 dB | -0.025 dB |
| 4.6 kOhm, 1.01 pF | 85.6 | 70.9 | 77.1 | 96.7 | 18.6 dB | -0.033 dB |
| 4.6 kOhm, 0.81 pF, 60 uA output stage | 82.3 | 68.7 | 76.4 | 91.9 | 17.3 dB | -0.020 dB |

A larger Rz alone sets the zero below the crossover at the cold corners, where the loop gain then flattens near
0 dB: at ss_cold_hv the crossover moves from 38 to 83 MHz and the margin falls again with 6.3 kOhm. A larger Cc
alone lowers the loop gain at 2 MHz, which moves Zt's magnitude and phase. We took Rz = 4.6 kOhm (high_po w=1.41
l=18.75), which puts the zero near the output pole at tt, and Cc = 0.91 pF (MIM 18 x 25 um), which keeps the
crossover at ss_cold_rclow near the output pole. The bias current stays as it was.

Runs of the changed navpf_tia (build/work/tia/a2_*, 2026-12-21 15:46 to 15:47, stab and blk_tia, one corner a
command, about 10 CPU-seconds a corner):

| corner | pm_dm (deg) | pm_cm (deg) | crossover (MHz) | Zt at DC / 2 MHz (Ohm) | vocm, vsum (V) |
|---|---|---|---|---|---|
| tt | 86.2 | 80.2 | 32.0 | 5315.0 / 5301.3 | 0.608, 0.599 |
| ss_cold | 90.2 | 86.1 | 42.1 | 5843.6 / 5826.8 | 0.576, 0.557 |
| ff_hot | 82.5 | 74.2 | 22.8 | 4710.2 / 4695.7 | 0.629, 0.628 |
| ss_cold_hv | 93.0 | 89.0 | 50.7 | 5844.0 / 5827.2 | 0.663, 0.659 |
| ff_hot_lv | 74.4 | 73.8 | 22.1 | 4705.7 / 4699.4 | 0.543, 0.509 |
| ss_cold_rclow | 71.2 | 69.3 | 39.5 | 4388.4 / 4386.6 | 0.514, 0.486 |
| ff_hot_rchigh | 92.2 | 84.2 | 15.5 | 6273.5 / 6204.5 | 0.704, 0.704 |

Every row is met: pm_dm at least 63 deg at the locked corners and 60 deg at the crossings, pm_cm at least 45 deg.
The output common mode and the quiescent current (171.1 uA at tt) are unchanged. The closed-loop Zt no longer
peaks (tt: 5571 Ohm peak before, none now), and its 3 dB bandwidth is now 27.8 MHz at tt and 13.5 MHz at
ff_hot_rchigh. The noise bench at tt reads 53.72 nV/rtHz against 53.70 before the change (15:46, same tree).

The gain bench at tt (build/work/tia/a2_gain_tt, 15:46 to 16:04, 17.1 min on one thread) reads gain_db = -0.012 dB
(gain_drift_db 0.0198), iact_ua = 593.2, hd3 -53.2 dBc, hd5 -51.5 dBc and 0 phase errors. Its tree also held
uncommitted changes to navpf_gm and navpf_gm_trim, so the move from -0.004 dB is not the compensation's alone. The
compensation's own part is -0.025 dB, from Zt at 2 MHz in the sweep (5318.3 to 5303.1 Ohm at tt, one run) and from
the noise bench's passband gain (1.0778 to 1.0747, one tree at 15:46). Rz and Cc carry no DC current, so the rise
of iact from 581.7 uA comes from the other changes.

The transconductor blocks (navpf_gm, navpf_gm_trim) were being changed in the same tree while these runs were
made, which moved the figures of the old compensation at tt from 63.0 deg (15:24) to 59.5 deg (15:36 on). Every
comparison above is within one run. The runs of attempt 2 are on the tree as it stood at 15:46. Rerun at 16:08
(build/work/tia/a2c_*), with navpf_bias, navpf_rin and the sequencer also changed, stab, blk_tia and the noise
bench gave the same figures within 0.1 deg.

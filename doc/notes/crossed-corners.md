# Crossed corners

Each block's shortest bench was run once, outside CI, at four crossings that the specification's ranges allow. The
configuration benches/crossed.toml includes signoff/navpf.toml and adds the four corners below (`signoff validate`
accepts corners added by a file that is not locked). Each corner was run alone:

    signoff sim benches/crossed.toml blk_rin blk_bank blk_gm blk_tia blk_bias blk_phasegen stab --corner C -j 1

A list of corners with different supplies in one command (`--corner ff_hot_lv,ss_cold_rclow,ff_hot_rchigh`) stopped
with SIGNOFF ERROR, "the deck of bench blk_phasegen never uses {vdd}", before any simulation, so the corners were
run one at a time.

| corner | process | vdd = vddd | temperature | poly R and MIM C |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high |

The runs took 11:35 to 11:52 on 2026-12-21, on the blocks as they stood at 11:30: navpf_rin with the bandwidth law
of doc/notes/rin-trim-range.md, and navpf_bias, navpf_gm_unit, navpf_gm_trim, navpf_gm and navpf_tia as changed,
uncommitted, for the constant-gm bias (issue 8, item 1). The bank and the phase generator are those of commit
f17ce34. Where a figure fails, the same deck was also run on the blocks of commit f17ce34 (an export of that commit,
marked "f17ce34" below). Each bench took 1 to 212 s on one thread (phasegen the longest), 200 to 320 s a corner.

## Results

Rows are the project's rows (bwt_step, wtc_step, wto_step, tap_routing, pm_dm, pm_cm). For the blocks without a row
the check is that the block still does its job, against the same decks at tt run at 11:51 (tt figures in brackets).

| corner | block | what it checks | figures | met |
|---|---|---|---|---|
| ss_cold_hv | rin | bwt_step, monotonic codes | step 3.81 %, no negative step | yes |
| ss_cold_hv | bank | tap_routing, C, input Ron | 0 errors, 38.68 pF, 69.7 ohm | yes |
| ss_cold_hv | gm | wtc_step, wto_step, headroom | 0.146 %, 0.206 %, pair margin 0.55 V, tail 0.52 V | yes |
| ss_cold_hv | tia | transimpedance, pole, common modes | 5915 ohm (5379), 54.8 MHz, out 0.663 V, sum 0.659 V | yes |
| ss_cold_hv | bias | unit currents, settling, power-down | 2.46 / 2.53 uA, 1.62 us, 0.07 nA | yes |
| ss_cold_hv | phasegen | order, overlap, gap and hold margins | 0 errors, gap 1.03 / 0.82 ns, hold 0.166 ns | yes |
| ss_cold_hv | stab | pm_dm, pm_cm | 67.0, 68.3 deg | yes |
| ff_hot_lv | rin | bwt_step, monotonic codes | step 3.59 %, no negative step | yes |
| ff_hot_lv | bank | tap_routing, C, input Ron | 0 errors, 30.64 pF, 124.2 ohm | yes |
| ff_hot_lv | gm | wtc_step, wto_step, headroom | 0.135 %, 0.190 %, pair margin 0.095 V, sinks exceed tails by 34.3 uA | rows yes, headroom thin |
| ff_hot_lv | tia | transimpedance, pole, common modes | 4763 ohm, 53.8 MHz, out 0.543 V, sum 0.507 V | works |
| ff_hot_lv | bias | unit currents, settling, power-down | 2.44 / 2.51 uA, 1.17 us, **2306 nA** (f17ce34: 0.03 nA) | **no** |
| ff_hot_lv | phasegen | order, overlap, gap and hold margins | 0 errors, gap 1.17 / 0.94 ns, hold 0.147 ns | yes |
| ff_hot_lv | stab | pm_dm, pm_cm | **55.5** (f17ce34: 61.0), 64.7 deg | **pm_dm no** |
| ss_cold_rclow | rin | bwt_step, monotonic codes | step 3.62 %, no negative step | yes |
| ss_cold_rclow | bank | tap_routing, C, input Ron | 0 errors, 30.64 pF, 108.1 ohm | yes |
| ss_cold_rclow | gm | wtc_step, wto_step, headroom | 0.142 %, 0.201 %, tail margin 0.18 V, sinks exceed tails by 29.5 uA | rows yes |
| ss_cold_rclow | tia | transimpedance, pole, common modes | 4441 ohm, 74.7 MHz, out 0.514 V, sum 0.485 V | works |
| ss_cold_rclow | bias | unit currents, settling, power-down | 2.36 / 2.50 uA, 1.44 us, 0.06 nA | yes |
| ss_cold_rclow | phasegen | order, overlap, gap and hold margins | 0 errors, gap 2.04 / 1.63 ns, hold 0.328 ns | yes |
| ss_cold_rclow | stab | pm_dm, pm_cm | **49.3** (f17ce34: 53.4), 53.8 deg | **pm_dm no** |
| ff_hot_rchigh | rin | bwt_step, monotonic codes | step 3.77 %, no negative step | yes |
| ff_hot_rchigh | bank | tap_routing, C, input Ron | 0 errors, 38.68 pF, 86.4 ohm | yes |
| ff_hot_rchigh | gm | wtc_step, wto_step, headroom | 0.136 %, 0.193 %, pair margin 0.14 V | yes |
| ff_hot_rchigh | tia | transimpedance, pole, common modes | 6350 ohm, 21.1 MHz, out 0.704 V, sum 0.703 V | works |
| ff_hot_rchigh | bias | unit currents, settling, power-down | 2.51 / 2.54 uA, 1.35 us, **2008 nA** (f17ce34: 0.04 nA) | **no** |
| ff_hot_rchigh | phasegen | order, overlap, gap and hold margins | 0 errors, gap 0.74 / 0.61 ns, hold 0.087 ns (tt 0.155) | yes, least margin |
| ff_hot_rchigh | stab | pm_dm, pm_cm | 78.4, 69.6 deg | yes |

The trim procedure's block stage (trim_blocks in benches/crossed.toml, `choose` of benches/trim.py at 27 C and 1.8 V
of the corner's process and passives) picks bwt 4 at ss_cold_hv and 27 at ff_hot_lv (the block stage is that of
ss_cold and ff_hot), 26 at ss_cold_rclow and 5 at ff_hot_rchigh. Every code lies at least 3 codes from either end.

## What failed

- pm_dm at ss_cold_rclow and ff_hot_lv. Low poly R and low MIM C with slow devices (ss, or ff at 1.62 V) leave the
  summing amplifier's differential loop under 60 deg. On the blocks of commit f17ce34 ss_cold_rclow already misses
  (53.4 deg) and ff_hot_lv meets by 1 deg, so the crossing is a weakness of the summing amplifier's compensation,
  and the new bias lowers both by a further 4 to 5 deg.
- The bias block draws about 2 uA in power-down at ff and 85 C (2306 nA at ff_hot_lv, 2008 nA at ff_hot_rchigh, and
  2452 nA at the locked ff_hot in the same tree at 11:55). The bias of commit f17ce34 draws 0.03 to 0.04 nA there.
  This comes from the constant-gm bias still being built, and the pd row (at most 1 uA at ff_hot) will not hold with it.
- At the two low-R crossings the Gm units' sinks exceed their tails by 30 to 34 uA (f17ce34: 0.5 to 1.1 uA), which
  pulls the summing nodes to 0.49 to 0.51 V, and the pair margin at ff_hot_lv falls to 0.095 V. These belong to the
  same unfinished bias.

The bank, the phase generator and the input resistors work at every crossing. The phase generator's least hold
margin (0.087 ns) is at ff_hot_rchigh.

## Rerun on the constant-gm bias as committed

The blocks that the constant-gm bias changed were run again at the four crossings on commit d215397's blocks
(build/work/int/x_*, 2026-12-21 12:45 to 12:49, one corner a command, `-j 1`): blk_gm, blk_tia, blk_bias, stab and
the new start-up deck blk_bias_start. The bank, the phase generator and the input resistors are unchanged since
the table above.

| corner | gm steps wtc / wto | core current, start | pair / tail margin | sinks minus tails | tia out, sum | pm_dm, pm_cm | met |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0.146 / 0.206 % | 3.31 uA, starts (1.34 of a reference device) | 0.55 / 0.52 V | 2.0 uA | 0.663, 0.659 V | 67.0, 68.3 deg | yes |
| ff_hot_lv | 0.134 / 0.190 % | 5.67 uA, starts (2.29) | 0.095 / 0.38 V | 32.2 uA | 0.543, 0.509 V | **56.0**, 65.1 deg | **pm_dm no** |
| ss_cold_rclow | 0.143 / 0.201 % | 4.00 uA, starts (1.63) | 0.51 / 0.18 V | 28.4 uA | 0.514, 0.487 V | **49.6**, 54.1 deg | **pm_dm no** |
| ff_hot_rchigh | 0.136 / 0.193 % | 4.57 uA, starts (1.84) | 0.14 / 0.73 V | -2.0 uA | 0.704, 0.703 V | 78.4, 69.6 deg | yes |

The bias's power-down current is now 0.07 to 0.13 nA at every crossing, so that failure is gone. Two remain:

- pm_dm at ss_cold_rclow and ff_hot_lv, as before (signoff/pending, crossed_pm_dm).
- At the two low-R crossings the units' sinks still draw 28 to 32 uA more than their tails deliver, which the
  summing amplifier's common-mode loop absorbs with its sum nodes at 0.49 to 0.51 V; the pair's margin at ff_hot_lv
  is 0.095 V. The same gm deck reads 6.9 uA (tt), 13.9 uA (ss_cold) and 0.3 uA (ff_hot) at the locked corners (CI
  run 5, blk_gm, idc_sum_ua). It does not break a row, but it is the next thing to trace in the core (tails and
  sinks should carry one current at every corner).

## Rerun on the second round of fixes

The summing amplifier's compensation (doc/notes/tia-crossed-compensation.md), the trim cells with long shares and a
segmented top (doc/notes/gm-trim-mismatch.md) and the tail line at twice the current (doc/notes/bias-wait.md) were
run again at the four crossings and the three locked corners, on commit 6ef8643's blocks. stab, blk_tia and blk_gm
ran one corner a command (`signoff sim ... stab blk_tia blk_gm --corner C -j 1`, build/work/lead/s4_*, 2026-12-21
16:38 to 16:40), and blk_bias in build/work/startup/bias_* (16:15).

| corner | pm_dm, pm_cm | gm steps wtc / wto | trim pair / share margin | sinks minus tails | bias settles | met |
|---|---|---|---|---|---|---|
| tt | 86.2, 80.1 deg | 0.148 / 0.146 % | 0.096 / 0.045 V | 6.8 uA | 0.88 us | yes |
| ss_cold | 90.2, 86.1 deg | 0.155 / 0.153 % | 0.173 / 0.217 V | 14.1 uA | 1.07 us | yes |
| ff_hot | 82.5, 74.2 deg | 0.135 / 0.133 % | -0.011 / -0.112 V | -0.1 uA | 0.74 us | rows yes, shares in triode |
| ss_cold_hv | 93.0, 89.0 deg | 0.153 / 0.149 % | 0.165 / 0.274 V | 1.9 uA | 0.98 us | yes |
| ff_hot_lv | 74.4, 73.6 deg | 0.136 / 0.135 % | -0.021 / -0.167 V | 32.9 uA | 0.75 us | rows yes, shares in triode |
| ss_cold_rclow | 71.2, 69.2 deg | 0.154 / 0.153 % | 0.161 / 0.220 V | 29.0 uA | 0.90 us | yes |
| ff_hot_rchigh | 92.2, 84.2 deg | 0.139 / 0.137 % | 0.012 / -0.114 V | -2.5 uA | 0.84 us | rows yes, shares in triode |

The bias lines now settle inside the sequencer's 1.5 us wait at every crossing. pm_dm holds at every crossing with
11 deg to spare at the least (ss_cold_rclow), so nothing at the crossed corners misses a row.

At the fast corners the trim pair sits at the edge of saturation and the splitter's shares run in triode. Their
drains all sit on the summing nodes, which the summing amplifier holds at one voltage, so the current still divides
by the share count (the steps above are uniform). The sinks still exceed the tails by about 30 uA at the two
low-R crossings, as before; it breaks no row, and the common-mode loop absorbs it.

## Rerun on the fourth-round repairs

The trim cell's headroom (note "Gm trim: pair and splitter out of saturation at the fast corners") and the tail
servo (note "Gm: tails and sinks carry one current") were run at the three locked corners and the four crossings,
one corner a command (build/work/u12/u_gm_C, f_stab_C, f_tia_C, v_bias_C, 2026-12-22). The trim margins are the
least of the two cells. The current into the summing nodes is given with the deck's nodes at 0.6 V and at vcm.

| corner | trim pair / share margin | steps wtc / wto | tails less sinks, 0.6 V / vcm | summing node less output CM | pm_dm, pm_cm | bias settles |
|---|---|---|---|---|---|---|
| tt | 0.147 / 0.209 V | 0.147 / 0.148 % | 1.3 / 0.8 uA | +1.4 mV | 105.7, 89.9 deg | 0.98 us |
| ss_cold | 0.231 / 0.318 V | 0.147 / 0.148 % | 0.3 / 0.6 uA | +1.1 mV | 114.4, 97.4 deg | 1.33 us |
| ff_hot | 0.049 / 0.127 V | 0.144 / 0.144 % | 2.9 / 1.4 uA | +2.0 mV | 97.4, 84.0 deg | 0.74 us |
| ss_cold_hv | 0.215 / 0.394 V | 0.147 / 0.147 % | 2.5 / 1.0 uA | +1.8 mV | 114.4, 98.6 deg | 1.18 us |
| ff_hot_lv | 0.076 / 0.043 V | 0.150 / 0.151 % | -3.7 / -2.1 uA | -1.6 mV | 95.7, 85.3 deg | 0.82 us |
| ss_cold_rclow | 0.221 / 0.324 V | 0.148 / 0.151 % | -3.0 / -1.0 uA | -0.8 mV | 97.4, 83.8 deg | 1.04 us |
| ff_hot_rchigh | 0.068 / 0.117 V | 0.147 / 0.147 % | 4.4 / 1.5 uA | +2.7 mV | 114.1, 94.9 deg | 0.96 us |

Before the repairs the summing nodes sat 34.2 and 28.4 mV under the output common mode at ff_hot_lv and
ss_cold_rclow (tia block deck on commit 8e7b604, build/work/u12/b_tia_C).

## Production bench at ff_hot_lv

The whole circuit had not run at a fast die at 1.62 V and 85 C. The production bench ran there once on commit
8e7b604 (an export of that commit, build/work/u12/b_trim_ff_hot_lv) and once on the repaired blocks (commit
d190969, build/work/u12/trim_ff_hot_lv), each with

    signoff sim benches/crossed.toml trim --corner ff_hot_lv --out build/work/u12/RUN

The codes come from the block decks at 27 C and 1.8 V of the corner's process and passives, as in production.

| figure | 8e7b604 | repaired |
|---|---|---|
| codes wtc / wto / bwt | 29 / 28 / 24 | 29 / 29 / 24 |
| tap shares a0 / a1 / a2 | 0.228 / 0.276 / 0.221 % | 0.246 / 0.295 / 0.221 % |
| gain at 2 MHz (drift) | -0.860 dB (-0.001) | -0.854 dB (-0.001) |
| hr3 (its drift between the last two windows) | 68.2 dB (1.78) | 65.5 dB (0.12) |
| hr5 (drift) | 70.5 dB (2.11) | 70.3 dB (2.47) |
| bw (drift) | 99.50 kHz (-0.15) | 99.65 kHz (+0.06) |
| rej500 | 18.18 dB | 18.16 dB |
| wake | 9.83 us | 9.98 us |
| ready after the output settles | 4.82 us | 4.67 us |
| hd3 / hd5 of the carrier | -57.3 / -61.5 dBc | -62.2 / -74.8 dBc |
| phase errors, cosim reversals (wake, f6, f10, band) | 0, 7 / 6 / 6 / 6 | 0, 7 / 6 / 6 / 6 |

Every row that the production bench judges is met at ff_hot_lv in both runs (gain_tt applies at tt only; agree
printed no value in this bench). The carrier's own harmonics are 5 and 13 dB lower; we did not separate the parts
of the two repairs. hr3 is 2.7 dB lower, but in the first run it was still moving by 1.8 dB between the last two
windows of the 6 MHz run, and hr5 moves by 2.1 and 2.5 dB in the two runs, so the runs do not resolve a change of
either.

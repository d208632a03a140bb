# Simulation cost: parallel copies as one instance (m), not fingers

**What was slow.** The whole-circuit transient (about 2300 MOSFETs) costs about 10 ms of device evaluation
per Newton iteration; a 20 us run took over 30 minutes on one thread. navpf_gm_trim (328 MOSFETs, used
twice) and navpf_tia (124) held 780 of them, mostly parallel copies of one device on the same nodes
(254 splitter shares per trim block, 16 tail devices, 40 load devices, ...), each a BSIM4 evaluation.

**Cause.** Every copy is its own instance. Identical devices on identical nodes carry identical currents,
so all but one evaluation per group is wasted.

**First attempt: fingers, rejected.** One instance with w = k W, nf = k was compared with k separate
instances (DC, same bias; scratch deck build/work/helperB2/fing). Current of the merged instance over the
separate ones:

| group (k)                         | tt     | ss_cold | ff_hot |
|-----------------------------------|--------|---------|--------|
| splitter pfet 0.42/0.2, weak inv. (32) | 1.0000 | 1.407  | 0.792  |
| tail pfet 2/2 at 2.5 uA (16)      | 1.0000 | 1.009   | 0.993  |
| sink nfet 1/2 at 2.5 uA (20)      | 1.0000 | 1.043   | 0.965  |
| CMFB nfet 0.5/1 (10)              | 1.0000 | 1.096   | 0.923  |

Exact at tt, wrong at the other corners. The kit's subcircuit adds its corner shift of Vth as
`delvto = sw_vth0 * (...)*(0.028*7/w + 0.972)*(0.0005*56/(w*l) + 0.9995)` with w the instance's total
width, not w/nf: a 13.4 um instance gets a smaller corner shift than a 0.42 um share (sw_vth0 = 0 at tt,
hence the exact match there). In weak inversion that moves a bit by -21 % / +41 %, the same failure as
gm-trim-splitter-width.md.

**Fix.** One instance per group with the ngspice multiplier: `w = W_unit m = k mult = k`. The device is
evaluated once at the unit's geometry and its currents, charges and diffusion areas are scaled by k,
so each copy is exactly the unit (current ratio 1.000000 at all three corners, all four groups).
`mult = k` is the kit's mismatch area term (`sqrt(l*w*mult)`), so a Monte Carlo draw gives the group the
spread of k averaged devices rather than that of one. ad/as/pd/ps stay per device (m scales them).
Series strings (gm_trim tails and sinks, three identical strings of four) are one string with m = 3 at
each position: the three strings' middle nodes sit at the same voltages.

**Counts.** navpf_gm_trim 328 -> 68 MOSFETs (splitter 254 -> 26, tails 24 -> 8, sinks 24 -> 8; pair 2
and 24 code-driver devices unchanged). navpf_tia 124 -> 41. Whole circuit: 2 x 260 + 83 = 603 fewer
instances.

**Figures, before = after** (signoff sim, blk_gm / blk_tia / stab; every printed value, 142 of blk_gm,
identical to the printed digits at each corner):

| figure                  | tt      | ss_cold | ff_hot  |
|-------------------------|---------|---------|---------|
| gm_zero_us (code 32)    | 94.417  | 94.793  | 94.124  |
| gm_plus_us              | 66.647  | 66.913  | 66.441  |
| step_max_zero_pct       | 0.1356  | 0.1422  | 0.1310  |
| step_max_plus_pct       | 0.1921  | 0.2015  | 0.1856  |
| step_min_plus_pct (> 0, monotonic) | 0.1919 | 0.2013 | 0.1854 |
| cin_tap1_ff             | 46.44   | 45.67   | 49.61   |
| zt_ohm                  | 5711.4  | 6278.6  | 5063.4  |
| pole_mhz                | 53.35   | 53.51   | 53.99   |
| iq_ua                   | 173.81  | 171.81  | 174.81  |
| vocm_v                  | 0.5877  | 0.5873  | 0.5870  |
| pm_dm_deg               | 63.88   | 67.47   | 61.94   |
| pm_cm_deg               | 65.74   | 69.92   | 64.14   |

Run time on one thread, same load (tt, ngspice -b): blk_gm 71 s -> 21 s, stab 49 s -> 16 s.

# Bias: the tail servo conducted backwards in power-down

**What failed.** A variant of the tail servo without the clamp on rx (scratch bias block deck at ss_cold,
build/work/u12/bset, variants F and H) read 8.7 uA of power-down current from vdda, against 0.07 nA for the block
before. The operating point with bias_en low showed vbp_gm at 1.35 V instead of vdda.

**Cause.** In power-down vcm is clamped to vss, and rx sat near 0.25 V. The amplifier's input devices were then
both on. Its output device XMVB, with its gate at vcm, conducted from its drain on the clamped line back into the
amplifier's tail node, and from there through the other input device into the mirror to vss. The clamp XMCLT
(W=0.42) could not hold the line against it. A clamp on the mirror's gate still left 7.5 uA.

**Fix.** The amplifier's output reaches vbp_gm through an NMOS switch (XMVS, W=0.42 L=0.5) with its gate on
bias_en, open in power-down. The line's voltage there lies between 0.20 and 0.63 V, so the switch conducts fully
when enabled. The bias block deck reads 0.075 to 0.150 nA in power-down at every corner (build/work/u12/q_bias_C),
and the pd bench 0.297 uA at ff_hot (build/work/u12/f_pd_ff_hot).

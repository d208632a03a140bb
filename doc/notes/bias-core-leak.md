# Bias core: power-down leakage of the LVT copies

**What failed.** The first constant-gm core in navpf_bias clamped the core's gate (cg) and the tail line to vdda
and the sink line vbn_gm to vss when bias_en is low. The bias block deck then printed ipd_bias_na = 2451.5 at
ff_hot (115 at tt), against 0.297 uA for the whole macro's power-down current before the change (pd row, at
most 1 uA).

**Cause.** The core's devices are copies of the Gm pair device (pfet_01v8_lvt W=4 L=0.35). With the gate at vdda,
the 16 copies of XMCB sat at Vsg = 0 with their drains on the clamped vbn_gm and leaked through Rb. With that path
cut, the diode XMCA still leaked 0.2 uA at ff_hot out of its own gate node, which the clamp held at vdda (a
scratch power-down operating point, build/work/bias/pdop_ff).

**Fixes tried.**

- A switch in XMCB's drain (nfet_01v8 W=2 L=0.5, gate bias_en) stopped the leak, but at ss_cold its gate drive
  over the 0.82 V of vbn_gm was below threshold, and the core current fell from 3.02 to 1.33 uA (bias block deck, i_gm_n_ua). Rejected.
- Kept: one PMOS switch (W=4 L=0.5, gate pd) between vdda and the node that feeds both XMCA and Rb, so its drop
  (about 10 mV) is common to both branches and leaves the core's balance alone. The core's gate is pulled to vss
  in power-down instead of vdda.

**Result.** Bias block deck (build/work/bias/bias4_*): ipd_bias_na = 0.080 (tt), 0.066 (ss_cold), 0.127 (ff_hot).
The core current moved by -0.8 to -1.0% at every corner (gm block deck, gm2_* against gm1_*), which moves the
gain by under 0.02 dB and leaves its tracking over the corners unchanged.

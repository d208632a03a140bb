# navpf_bank: which MIM plate goes to the path node in a stacked pair

**What failed.** The plan asks for each MIM's top plate (c0) on the path node and its bottom plate (c1) on vss,
and for cap_mim_m3_1 stacked under cap_mim_m3_2. Both cannot hold at once.

**Cause.** In the stack met3 / capm / met4 / capm2 / met5, the m3_1 top plate (capm) is contacted up through
via3 to met4, and met4 is the m3_2 bottom plate. So m3_1 c0 and m3_2 c1 are one node.

**Fix.** The path node is met4: m3_1 c0 and m3_2 c1. vss is met3 (m3_1 c1, the plate nearest the substrate, as
the plan intends) and met5 (m3_2 c0), so the path node is shielded by vss on both sides. In the schematic the
kit's MIM model is a plain capacitor, so simulation does not see the choice; layout and LVS do.

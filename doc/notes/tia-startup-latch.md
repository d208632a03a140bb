# TIA: second operating point with the outputs at the supply

**What failed.** The first two-stage navpf_tia found an operating point with outp/outn at 1.72 V
(tt block deck: vocm_v = 1.7158, zt_ohm = 106).

**Cause.** The high output common mode reaches the summing nodes through Rf and cuts off the PMOS input
pair; the fold sinks (25 uA fixed from vbn) then pull the folds and the output-stage gates low, and
the outputs stay high: through the cut-off pair the common-mode path is positive feedback.

**Fix.** Only 5 uA of each fold sink is fixed (below the 10 uA branch source); the other 25 uA hang on the
CMFB gate (mirror ratio 5). With the pair cut off and the CMFB's output-side devices off, the branch
sources win, the output stages turn on and pull the outputs down. With cmfb_en low the controlled
sinks are off and the outputs rest low. Checked from the operating point at tt, ss_cold and ff_hot
(vocm_v 0.587 to 0.588); no start-up transient has been run yet.

# TIA: a single-stage folded cascode cannot close the Rf loop

**What failed.** The first navpf_tia was a single-stage folded cascode (60 uA input pair, high output
impedance) with Rf = 2.9 kOhm from each output to the opposite summing node. The block deck
(benches/blocks/tia.sp, tt) printed zt_ohm = 117 instead of about 2 Rf = 5.8 kOhm, and the stability
bench showed a differential loop gain of only 15 dB.

**Cause.** With an OTA (output current gm1 x v_in into a high-impedance node), the current that enters
the summing node leaves through Rf and must be sunk by the OTA's output, so the summing node has to move
by I/gm1: the transimpedance is Rf - 1/gm1, and 1/gm1 (2.6 kOhm at 30 uA) is nearly Rf. The output of
the Gm block (about 36 kOhm a side: 41 short-channel pairs and sinks) also loads the summing node,
which keeps the loop gain near gm1 x 36 kOhm.

**Fix.** Two stages: the folded cascode drives a common-source NMOS output stage on each side (Miller
Cc 0.8 pF with a 2 kOhm nulling resistor). The summing-node error becomes I/(gm1 A2). Each stage inverts, so
the output stage of outn takes the fold of the ion-side input device. Result at tt: zt_ohm = 5711,
differential loop gain 70.6 dB.

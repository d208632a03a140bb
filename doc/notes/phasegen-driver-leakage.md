# Phase generator: line-driver leakage at ff_hot

**What failed.** First cut of navpf_phasegen, phase-line drivers with pfet_01v8 W=4.5 L=0.15: with
phase_en low and gclk stopped low, the block drew 1.30 uA from vddd at ff_hot (1.98 V, 85 C) against a
budget of about 0.2 uA (operating point and transient agreed). tt: 4.3 nA.

**Cause.** Each line is held low, so each driver's PMOS is off with the full supply across it. The kit's
pfet_01v8 at L=0.15 leaks about 150 nA for W=4.5 at ff_hot; at L=0.18 it is 0.46 nA, at L=0.20 0.07 nA
(single-device operating points at the corner; the NMOS W=2 L=0.15 leaks 0.1 nA there). Eight drivers
gave the 1.2 uA.

**Fix.** Driver PMOS (phase lines, gap, eq) at L=0.18, the phase drivers widened to W=5 to keep their
drive. Block leakage after the fix: 1.4 nA at tt, 10 nA at ff_hot (block deck, 0.2 ns step).

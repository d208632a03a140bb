# Phase generator: an hvt PMOS 0.5 um long leaks 18 nA at ss_cold

**What failed.** With the master's feedback PMOS at 0.5 um (sky130_fd_pr__pfet_01v8_hvt, W 0.42 um) the block
leaked 162 nA at ss_cold with phase_en low and gclk stopped, against 0.6 nA at tt and 7.4 nA at ff_hot
(build/work/pg/b3_ss_cold). No node sat between the rails.

**Cause.** The kit's model. One off device of each length alone (build/work/pg/lk2_ss_cold, operating point,
1.62 V, -40 C) leaks 0.0020 to 0.0023 nA at L = 0.15, 0.18, 0.25, 0.3, 0.35 and 1 um, and 17.98 nA at 0.5 um.
Nine flops made the 162 nA. It is the same kind of behaviour as the kit cell in doc/notes/phasegen-delay-cell.md.

**Fix.** The master's feedback PMOS is 0.35 um long: 0.51 nA for the block at ss_cold (build/work/pg/b4_ss_cold).
The NMOS at 0.5 um leaks 0.0016 nA there and stays.

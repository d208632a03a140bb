# Bank block deck: stray figures and a missing vector in the tap decoding

**What failed.** The first run of benches/blocks/bank.sp printed every tap decode as 4949 and counted 24 routing
errors; the fixed version then printed a stray figure `dv` on every decode.

**Cause.** `meas tran dv find v(gp0,gn0) at=...` does not accept the two-node form inside a .control block
("no such vector"), so dv kept its preset 99. With a difference vector the measure worked, but `meas` prints its
own `dv = ...` line, which the sign-off reads as a judged figure.

**Fix.** The deck forms d0..d2 = V(gp_i) - V(gn_i), `linearize`s them onto the 0.1 ns tran step and reads
them by index (no `meas`), so only the named figures are printed. Routing now decodes 24 of 24 at tt, ss_cold
and ff_hot.

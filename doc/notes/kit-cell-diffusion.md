# Kit flops that change state without a clock edge at ff_hot

**What failed.** In the first circuit's runs at ff_hot the phase generator's ring and the sequencer's flops changed
state with no clock edge: the phase order slipped in the trim bench's 2 MHz run (the gain read -2.63 dB), and a
wake run raised ready 6 us early (NAVPF design review, second round, S6).

**Cause.** The kit's cell netlists give each transistor only w and l, so ngspice gives the cells' inner nodes no
junction capacitance; at ff (1.98 V, 85 C) their storage nodes then hold almost nothing, and the default
tolerances let them flip.

**Fix.** tools/kitcells.py copies the cells that the project uses with ad = as = 0.29 W and pd = ps = 2 (W + 0.29)
on every transistor (build/kit/hd_cells.spice, made by `make`), and signoff/navpf.toml includes the copy ahead of
the kit's own ([spice] include; ngspice keeps the first definition of a subcircuit). The cells' diffusion costs
about a third more CPU a microsecond (doc/notes/sim-cost-levers.md). Since then no run has shown a phase-order
error: CI runs 3 and 4 (gain, wake and pd at every corner) and long run 1 (the trim bench's twelve runs).

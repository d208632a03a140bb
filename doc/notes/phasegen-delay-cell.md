# Phase generator: delay cell with a suspect slow-corner model

**What failed.** The first delay line used sky130_fd_sc_hd__dlygate4sd3_1. Characterised alone (fanout of
one like cell and an inverter), its rising delay was 0.43 ns at tt, 0.30 ns at ff_hot and 0.41 ns at
ss_cold (1.62 V, -40 C) - faster at the slow corner than at the typical one - and each cell drew 18 nA
at ss_cold with its input low (1e-11 A at tt). Six of them made the block leak 108 nA at ss_cold.

**Cause.** Not traced inside the cell; the behaviour is the kit model's at ss and -40 C for this cell's
devices, not physics that a design should lean on. A window that does not widen at the slow corner
while the gates of the phase path slow down by 1.7x also ate the gap margins there.

**Fix.** Delay line of sky130_fd_sc_hd__clkdlybuf4s50_1 (rising 0.42 ns tt, 0.71 ss_cold, 0.31 ff_hot,
leakage 1e-11..1e-10 A), which scales with the phase path's gates.

# Wake-up on the kit-cell sequencer: the counter on the phase generator's clock net

**What failed.** The production bench co-simulates the sequencer and loads gclk with a fixed 27 fF for the 15 flops'
clock pins. There the output settles 7.88 (tt), 5.14 (ss_cold) and 10.07 us (ff_hot) after en, and ready follows
4.6 to 9.5 us later (CI run 18). The documents review runs (README) took the whole circuit with the sequencer as
kit-cell transistors at tt (1.8 V, 27 C, codes 30/29/12, 100 mV at 2 MHz through 100 ohm a side, 2 pF loads, the
bank extracted). The output then entered the 1 % band only at 14.9 us, after ready at 14.6 us, so row
ready_after_settle reads about -0.3 us on that view. At ss_cold it settled at 7.2 us. No ff_hot run was reported.

**Cause.** The counter's flops share the gclk net with the phase generator. While the counter runs, their switching
moves the phase and gap edges by 20 to 80 ps in a pattern that repeats every 8 clocks, and the output amplitude sits
1.0 to 1.2 % above its final value. When ready stops the counter the edges return to their nominal timing and the
output settles. The same tt run with the phase generator clocked from its own copy of the NAND2 gate and clkinv_2
driver, the flops' pins replaced by 27 fF on that net, settled at 8.55 us with no step at ready.

**Fix (not applied yet).** Give the phase generator its own clock gate and driver, apart from the net that clocks
the sequencer's flops. The 25 us limit holds as built, because the disturbance ends at ready, which comes at the
same count at every corner. These runs were reported with the review and were not repeated here. Their decks are
not in the project, and CI measures the wake-up only with the co-simulated sequencer (signoff/pending,
ready_kitcell).

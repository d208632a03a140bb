# Input noise: which devices set it

**What was seen.** The noise bench's estimate (stretch row, at most 30 nV/rtHz) reads 53.4 nV/rtHz at tt on the
constant-gm bias (build/work/int/nb, 2026-12-21): 20.0 nV/rtHz from the input resistors and 49.5 nV/rtHz from the
transconductors, the summing amplifier and the bias, referred to the input by the passband gain. The second part
sets the figure.

**Contributions.** The same deck with the noise summary at 2 MHz per device (`noise ... 1`, build/work/int/nz)
gives the output noise power of part 2 by device group (MOS devices, 93% of the power; the rest is the resistors):

| group | devices | share of the MOS noise power |
|---|---|---|
| summing amplifier, common-mode feedback sinks (xmk, NMOS W=0.5 L=1, 25 uA a side) | 2 | 35.8 % |
| transconductor units' sinks (xmsa, xmsb, NMOS W=1 L=2, one pair a tap) | 6 | 43.8 % |
| summing amplifier input pair (xm, LVT PMOS) | 2 | 6.5 % |
| summing amplifier fold sinks and cascode bias (xmf, xmb) | 4 | 6.2 % |
| transconductor tails and pairs, trim cells, bias | the rest | under 8 % |

So about four fifths of it is the drain noise of NMOS current sinks whose currents enter the summing nodes
directly, not the transconductors' pairs or their degeneration.

**What lowers it.** The sinks' noise current is 4kT gamma gm: sinks with less gm for their current, that is longer
devices at lower overdrive or source degeneration by a high_po resistor (a factor 1 + gm Rs on the noise current),
lower it without changing the gain, at the cost of headroom at the summing nodes (0.6 V, sink margin 0.29 V at the
worst crossed corner, doc/notes/crossed-corners.md). The common-mode sinks could carry less of the fold current.
Neither has been tried yet, and no binding row may be traded for it.

Later figures: CI run 9 (trim cells at twice the tail current, summing amplifier compensation changed) reads 53.7
(tt), 47.8 (ss_cold) and 65.3 nV/rtHz (ff_hot) against 53.4, 47.7 and 61.4 in CI run 7. The per-device summary was
not rerun, so the part of the ff_hot rise that the trim cells' sinks carry is an expectation, not a measurement.

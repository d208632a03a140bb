# Passband gain at tt close to its lower limit

**What failed.** With the phase generator's delay line cleared on the falling gclk edge, the phase windows became
about 0.6 ns shorter at tt (doc/notes/phasegen-falling-cascade.md), and the measurement now integrates the
simulator's own points (doc/notes/meas-dft-staircase.md). The gain bench at tt (build/work/lead/gain_tt, mid
codes, window 10 to 11 us) then read -0.4716 dB, still rising by 0.011 dB a microsecond: 0.03 dB inside the
gain_tt row's -0.5 dB, a row that was already met.

**Cause.** The first circuit's Rf was set for 0 dB from the plan's estimate of the tap sum, and the measured gain
had sat 0.36 to 0.44 dB low since then; the shorter phase and the exact DFT took another 0.07 dB off.

**Fix.** Rf goes from l = 11.2 um to l = 11.65 um (w = 1.41 um, high_po), about 4% more, which lifts the gain by
about 0.34 dB at every corner and centres tt. The gain over the corners (issue of the corners: a gain that tracks a
resistor ratio) is not changed by this; ff_hot stays low.

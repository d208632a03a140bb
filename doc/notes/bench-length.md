# Whole-circuit benches: where the measurement may start

**What failed.** The first gain run measured over 17.5 to 19.5 us (the plan's "assist plus three time constants")
and was stopped by signoff's 30-minute limit at tt before it printed a figure: at about 75 to 85 s of CPU a
simulated microsecond (doc/notes/sim-cost.md), three time constants of settling cost more than all the rest.

**Cause.** Three time constants after the assist are more than the figures need. When the assist ends (about
6.4 us after en, with the sequencer's counts below), the bank is within the assisted state, which differs from the final one only by the tap-loading
share: the three reads take a = 0.18 to 0.22% a read (trim bench, a_tap*_pct at tt), against the charge that the
input brings in a phase, w/(R C) = 60 ns / 397 ns; so the assisted amplitude lies about 2% above the final one
(3.8% of tap loss at the normal R against 1.5% at 0.4 R). That residue decays with the bandwidth's time constant
(3.2 us): after one time constant it is below 0.8% (0.07 dB), after two below 0.3%.

**Fix.** The sequencer waits 1 us for the bias (its lines settle in 0.56 us, bias block deck) and 0.5 us for the
common-mode loop, so the assist now ends about 6.4 us after en. The gain bench and the 2, 6 and 10 MHz runs of the
trim bench measure from 10 us (one time constant: a gain error under 0.07 dB against the +-0.5 dB row) over two
carrier periods; the five-tone bandwidth run measures from 12 us over 16 us, with the tones near the 3 dB points
at +-62.5 kHz (whose common period is 16 us, against 20 us for +-50 kHz); and the wake bench starts in power-down
from the bank state that a carrier leaves (only the bank's capacitors hold state across a power-down) instead of
simulating the first wake. Each bench's `minutes` in signoff/navpf.toml is set from its timed run.

## Wake bench at ss_cold: 18 us was too short

**What failed.** With the final amplitude read over the last 2 us and its change from the 2 us before printed
beside it, the 18 us wake run at ss_cold (build/work/lead/wake_ss_cold, mid codes) gave a change of 0.33%: the
amplitude was still rising, by 0.12 mV a microsecond at 17 us, so the 1% band of t_wake sat about 0.4% low.

**Cause.** With mid codes the ss_cold bandwidth is about 21% below 100 kHz, so its time constant is near 4.5 us,
and the assist ends about 5% below the final amplitude there.

**Fix.** The wake run goes to 24 us and reads the final amplitude over 22 to 24 us; the row wake_settled holds
its change within 0.1%. CI run 3 read 0.076% at ss_cold, and t_wake 11.82 us with ready 2.33 us after it.

## Wake bench at ss_cold: 24 us became too short

**What failed.** CI run 5 (commit d215397, 2026-12-21) measured the wake bench's final amplitude at ss_cold still
rising by 0.1115% from the 20-22 us window to the 22-24 us one, over the 0.1% of row wake_settled.

**Cause.** The new bandwidth law puts 100 kHz near code 4 at ss_cold, so the mid code 15 of the wake bench leaves
the bandwidth there about a quarter low, and the constant-gm core's bias lines settle later (1.75 us). On the same
record the change from one 2 us window to the next falls as 0.45, 0.29, 0.18 and 0.11% (16 to 24 us), a ratio of
0.62 every 2 us (time constant about 4.2 us).

**Fix.** The wake bench runs to 28 us and reads its final amplitude over 26 to 28 us; by the same ratio the change
there is about 0.04%. The later, better final amplitude also moves t_wake: on CI run 5's ss_cold record, a final
amplitude 0.11% higher puts t_wake at 13.55 us instead of 13.13 us and the ready margin at 0.60 us instead of 1.02 us
(ready at 14.15 us after en), so ready_after_settle is thin at ss_cold.

## Gain and wake benches after the stronger assist

**What changed.** The assist now charges the bank through 3.5 units of Rin for 3 us, and the phases start 0.5 us
later than before (doc/notes/gain-settling.md, doc/notes/bias-wait.md). In the gain bench (en at 0.2 us) the
assist runs from 2.33 to 5.33 us, so the 10 to 11 us window starts 4.7 us after it ends.

**Why the gain window stays at 10 to 11 us.** At ss_cold the assist ends near the settled amplitude: over 0.5 us
windows the gain stays within -0.124 to -0.140 dB from 5.0 to 11 us. At tt and ff_hot the assisted state lies
1.8% and 2.6% above the settled one and decays with the bandwidth's time constant (3.2 and 2.7 us). Gain bench on
the new circuit, kit-cell sequencer, 2026-12-21:

| corner | gain_db | gain_drift_db | CPU (min) | run |
|---|---|---|---|---|
| tt | 0.084 | -0.011 | 18.2 | build/work/startup/gain_tt, 16:07 to 16:25 |
| ss_cold | -0.127 | 0.006 | 17.5 | build/work/startup/gain_ss, 15:48 to 16:06 |
| ff_hot | -0.312 | -0.013 | 20.5 | build/work/startup/gain_ff, 16:26 to 16:46 |

The bench keeps its 11 us. The transconductors, the trim cells and the summing amplifier were being changed in the
same tree during these runs, so the gain itself (not its drift) includes that work in progress.

**Wake bench.** The output now settles within 1% at 4.90 us after en at ss_cold (13.56 us before), 7.70 us at tt
and 7.63 us at ff_hot, and ready rises at 14.65 us. The final amplitude's change over the last two 2 us windows is
0.008% (ss_cold), -0.005% (tt) and -0.001% (ff_hot), so the 28 us record is now much longer than the settling
needs. We left it at 28 us: ready at 16.65 us in the record sets how short it can be while READY_AT stays at 232.

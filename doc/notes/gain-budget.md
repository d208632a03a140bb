# Passband gain over the corners: budget and the constant-gm core

The 2 MHz passband gain at mid codes is the product of three parts: the bank's held taps (sampling, read-out,
tap charge sharing and switches), the transconductors' tap sum gm0 + sqrt(2) gm+ (the outer taps are read at
+-45 degrees), and the summing amplifier's transimpedance Zt at 2 MHz. We took the last two from the block decks
at each corner and read the bank's part as what remains of the whole-circuit gain.

## Budget of the first circuit

Runs: the gain figures are CI run 4's (gain bench). The block figures were run here on the first circuit: the Gm
block deck biased by the first navpf_bias from a 10 uA reference (scratch copy under build/work/bias/old), and
blk_tia with zt_2mhz_ohm added (build/work/bias/base_tia_*).

| corner | tap sum (uS) | Zt at 2 MHz (Ohm) | gm x Zt (dB) | whole gain (dB) | drift (dB) | rest (dB) |
|---|---|---|---|---|---|---|
| tt | 187.86 | 5919.7 | +0.923 | -0.163 | 0.012 | -1.086 |
| ss_cold | 186.97 | 6505.0 | +1.700 | +0.284 | 0.051 | -1.416 |
| ff_hot | 188.35 | 5250.0 | -0.097 | -1.197 | -0.003 | -1.100 |

The tap sum holds within 0.05 dB, because the tails ran at a fixed 2.5 uA from the reference while the pair
follows the MOS corner only weakly at that current. Zt is 2 Rf within 0.1% at every corner, so it follows the
poly corner and temperature (+0.82 dB at ss_cold, -1.04 dB at ff_hot). That is where the gain went.

The rest is -1.09 dB at tt and ff_hot and 0.33 dB lower at ss_cold. At tt it contains the sampling and the
read-out staircase, each sin(pi/8)/(pi/8) (-0.22 dB), and the tap charge sharing, three reads a cycle of
a = 0.2 to 0.3% each against the charge that the input brings in a phase (estimate -0.3 to -0.5 dB). The bank
block deck (build/work/bias/base_bank_*) puts the input switch at 0.8 to 0.9% of Rin and the read settling at
0.22 to 0.38 ns against a 62.5 ns slot, so neither moves the gain by more than a few hundredths of a dB.

At ss_cold the gain was still rising (drift 0.051 dB from one 1 us window to the next). With the time constant
of about 4.5 us that the wake runs show there at mid codes, about 0.2 dB was still to come, so the settled rest
at ss_cold lies about 0.15 dB below tt's. The tap sharing accounts for about 0.05 dB of that (longer time
constant at ss_cold); the last 0.1 dB is not assigned (phase widths are the next suspect).

## The constant-gm core

The Gm units' and trim cells' tails and sinks now take their current from a core in navpf_bias. Its devices are
copies of the pair device (pfet_01v8_lvt W=4 L=0.35, bulk at vdda), one as a diode and K in parallel over Rb
(high_po, w=0.35 as the degeneration), with one NMOS mirror that is also the sink line. The tail line is a
contract PMOS diode fed from the same mirror, so tails and sinks carry one current and no corner current enters
the summing nodes. With the body effect the degeneration acts as n Rs, so

    gm_u = 1 / (2/gm + n Rs),   gm = 1/(c Rb),   gain ~ Rf / (2 c Rb + n Rs)

where c depends on K and the inversion level. The 10 uA reference still feeds the summing amplifier, the CMFB and
the cascodes, and the core's start-up.

We chose K and Rb with a scratch deck (one unit on the core, gm_u x Rf with the Rf resistor, build/work/bias/x).
Change of gm_u x Rf from tt, in dB:

| K | Rb (w=0.35, l um) | core current at tt (uA) | ss_cold | ff_hot |
|---|---|---|---|---|
| 2 | 25 | 3.05 | -0.60 | -0.03 |
| 4 | 45 | 2.48 | -0.40 | -0.07 |
| 8 | 40 | 3.64 | -0.10 | -0.25 |
| 8 | 25 | 5.97 | +0.02 | -0.35 |
| 16 | 40 | 4.45 | +0.04 | -0.33 |
| 16 | 25 | 7.37 | +0.10 | -0.40 |

A higher current density lifts ss_cold and lowers ff_hot; the sum of the two stays near -0.3 dB. Part of the
slope is Rf's width: Rs/Rf (w=0.35 against w=1.41) moves by -2.6% at ss_cold and +2.7% at ff_hot. Because the rest
above is 0.33 dB lower at ss_cold, we took K = 16 and Rb = l 40 um (about 40.8 kOhm, 4.35 uA at tt, 2.95 at
ss_cold, 6.25 at ff_hot), which puts the block product slightly high at ss_cold. Rf went from l = 11.65 to 10.34
um (w = 1.41) to centre tt.

## Result

Blocks (final circuit, build/work/bias/gm2_* and tia3_*, Rf at l = 10.34):

| corner | core (uA) | gm0 (uS) | gm+ (uS) | Zt at 2 MHz (Ohm) | gm x Zt from tt (dB) |
|---|---|---|---|---|---|
| tt | 4.35 | 106.81 | 75.40 | 5316.7 | 0 |
| ss_cold | 2.95 | 97.55 | 68.86 | 5844.5 | +0.03 |
| ff_hot | 6.25 | 115.83 | 81.76 | 4712.9 | -0.34 |

Whole circuit, gain bench at mid codes:

| corner | gain (dB) | drift (dB) | from tt (dB) | iact (uA) | phase errors | run |
|---|---|---|---|---|---|---|
| tt | -0.004 | 0.019 | 0 | 581.7 | 0 | build/work/bias/gain2_tt |
| ss_cold | -0.341 | 0.068 | -0.337 | 440.0 | 0 | build/work/bias/gain2_ss_cold |
| ff_hot | -0.310 | 0.002 | -0.306 | 764.7 | 0 | build/work/bias/gain2_ff_hot |

Every corner lies within 0.4 dB of tt, by 0.06 dB at ss_cold. The rest is -1.10 (tt), -1.47 (ss_cold) and
-1.07 dB (ff_hot), as in the first circuit. At ss_cold the gain still rose by 0.068 dB a microsecond, so about
0.27 dB is still to come there and the settled gain lies about 0.1 dB below tt's. The runs used the new bandwidth
law of the input resistors (commit 611c3c8) and the kit-cell sequencer, as the gain bench sets it.

The supply current at tt rose from 413.9 to 581.7 uA (limit 800): the units' tails and sinks run at 4.35 instead
of 2.5 uA.

## Headroom

Operating points from the Gm block deck (summing nodes held at 0.6 V, taps at 0.5 V, mid codes; build/work/bias/
gm2_*). Margins are the device's voltage less its vdsat.

| figure (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit tail Vsd / margin | 0.773 / 0.458 | 0.455 / 0.227 | 1.066 / 0.655 |
| unit pair Vsd / margin | 0.427 / 0.314 | 0.565 / 0.498 | 0.314 / 0.143 |
| unit sink margin (Vds 0.6) | 0.355 | 0.427 | 0.281 |
| trim tail, top device Vsd / margin | 0.608 / 0.444 | 0.328 / 0.209 | 0.859 / 0.647 |
| trim pair Vsd | 0.196 | 0.209 | 0.192 |
| splitter share Vsd | 0.239 | 0.368 | 0.125 |

The tightest are the tail at ss_cold and the pair and the splitter shares at ff_hot, where the core's current is
highest. The transconductors leave -6.9 (tt), -13.9 (ss_cold) and -0.3 uA (ff_hot) in the summing nodes
(idc_sum_ua), which the summing amplifier's folds take.

## Start-up and power-down

The core also rests at zero current. A start-up branch pulls the core's gate down while the core's current is
below that of an L=8 PMOS from vbp (about 0.6 uA); bias_en low opens the core's supply switch and clamps its lines.
The start-up block deck (benches/blocks/bias_start.sp, build/work/bias/start2_*) ramps the supply over 5 us with
bias_en following it, and in a second copy raises bias_en at 12 us after the ramp:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| core current (uA) | 4.35 | 2.95 | 6.25 |
| core over reference device | 1.76 | 1.20 | 2.52 |
| start after the supply ramp ends (us) | -0.04 | -0.02 | -0.06 |
| start after bias_en (us) | 0.63 | 0.70 | 0.56 |
| core current with bias_en low (pA) | 0.6 | 0.6 | 3.0 |

Without the start-up device the same deck (scratch copy, build/work/bias/nostart2_*) left the core at 0.56 pA at
ss_cold through the supply ramp, and took 1.67 us instead of 0.63 us after bias_en at tt. The macro's power-down
current at ff_hot is 0.297 uA (pd bench, build/work/bias/pd_ff_hot), as before the change; the core's own leak
was a design failure first (doc/notes/bias-core-leak.md).

The lines now take longer to settle after bias_en: the bias block deck reads 1.41 (tt), 1.75 (ss_cold) and
1.16 us (ff_hot) to 1% of every line's current (build/work/bias/bias4_*), against 0.56 us before and the
sequencer's 1 us wait for the bias. A stronger start-up device (W=1 L=1) gave 1.70 us at ss_cold, so the time is
the core's own loop with 130 gates on each gm line. The wake bench has not been rerun on this circuit.

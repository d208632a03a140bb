# Block mismatch and the weight trim's coverage

The kit's mismatch model varies the threshold of every MOSFET (sigma = A_vt / sqrt(W L mult)), the sheet resistance
of every poly resistor and the area capacitance of every MIM capacitor, each instance with its own draw. Junction
capacitance has no mismatch term. We measure the spreads on the blocks alone at tt (27 C, 1.8 V), one sample a run,
with signoff's fixed seeds 1 to 30:

| deck | what it prints a sample | CPU a sample |
|---|---|---|
| benches/blocks/gm_mc.sp | gm of each tap at mid codes, gm+ and gm0 at every trim code, the ratios, tap input C | about 8 s |
| benches/blocks/bank_mc.sp | C of all 16 path sides, the bank's tap C, Ron of the 16 input and 48 read switches | about 1 s |
| benches/blocks/phasegen_mc.sp | width, rising and falling delay of each phase line over one cycle | about 84 s |
| benches/mc_blocks.py (trim_mc) | the gm and bank decks, then the trim codes and their margin (below) | about 10 s |

The gm deck builds each tap from separate navpf_gm_unit instances (12, 17 and 12), so that every unit draws its own
mismatch, with the trim cells as drawn. Each tap drives its own pair of 0.6 V summing-node sources, so one AC run
gives all three taps, and wtc and wto step through their codes together.

For the tap's total gm the merged instance of navpf_gm (m = mult = units) gives the same spread. With the Gm lines
biased by the working tree's navpf_bias, 30 samples of each gave a sigma of gm0 / gm- of 0.173 % merged against
0.199 % separate, and of gm+ / gm- 0.272 % in both, a difference within the 13 % that 30 samples resolve. Both were
scratch decks run with `signoff sim --samples 30` at tt on 2026-12-21.

## Spreads for the model

Runs of 2026-12-21: `signoff sim` at tt with `--samples 30` (seeds 1 to 30) of trim_mc (its gm figures), blk_bank_mc
and blk_phasegen_mc, in a configuration that includes signoff/navpf.toml and adds these benches, on the blocks of
commit f17ce34 (the Gm units biased by the deck's 2.5 uA stand-in). "Within a sample" is the spread of the devices
of one kind about their own mean in that sample, pooled over the 30 samples.

| quantity | nominal | sigma | worst of 30 | run |
|---|---|---|---|---|
| gm0 / gm- (mid codes) | 1.4167 | 0.20 % (0.00281) | 1.4114 .. 1.4226 | trim_mc |
| gm+ / gm- (mid codes) | 1.0000 | 0.29 % (0.00287) | 0.9936 .. 1.0039 | trim_mc |
| each tap's gm (common bias included) | 66.65 / 94.42 / 66.65 uS | 0.72 / 0.74 / 0.70 % | | trim_mc |
| tap input C (Gm gates) | 33.4 / 46.4 / 31.2 fF | 0.06 / 0.07 / 0.06 % | | trim_mc |
| C of a path side | 34.543 pF | 0.0037 % (within a sample 0.0035 %) | 0.011 % | blk_bank_mc |
| Ct of the bank (a tap node) | 14.0 / 15.4 / 14.0 fF | 0.007 % | | blk_bank_mc |
| a = Ct / (C + Ct), taps 0, 1, 2 | 0.180 / 0.222 / 0.174 % | under 0.0001 % (absolute) | | trim_mc |
| Ron, input switch | 93.1 Ohm | 0.44 % (within a sample 0.42 %) | 1.17 % | blk_bank_mc |
| Ron, Gm+ read switch | 2386 Ohm | 2.29 % (within a sample 2.22 %) | 7.4 % | blk_bank_mc |
| Ron, Gm0 read switch | 1602 Ohm | 1.94 % (within a sample 1.90 %) | 5.3 % | blk_bank_mc |
| Ron, Gm- read switch | 2384 Ohm | 2.19 % (within a sample 2.13 %) | 7.5 % | blk_bank_mc |
| phase width, all eight lines together | 58.913 ns | 23 ps | 58.864 .. 58.952 ns | blk_phasegen_mc |
| phase width, line to line within a sample | | 7.3 ps (0.012 %) | 19 ps | blk_phasegen_mc |
| rising-edge skew, line to line | | 5.5 ps | 14 ps | blk_phasegen_mc |
| falling-edge skew, line to line | | 4.7 ps | 16 ps | blk_phasegen_mc |

The MIM capacitors match to a few parts in 100,000, and the tap capacitance moves only with the Gm gates, so path
gains and the factors a follow the switches and the transconductors. The read switches spread most (2 %), but their
Ron x Ct is about 0.15 ns (62 fF of tap node) against a 59 ns phase, so a read settles long before its phase ends
whatever its switch (an estimate, not simulated).

The phase generator's line-to-line differences are a few picoseconds, below the numerical error of the block deck's
timing run. With trtol 1 alone, two samples run again with a 0.02 ns step limit moved individual rising skews by up
to 15 ps. With reltol 1e-4 added, the same two samples agree with the 0.02 ns run within 1 ps on every skew, so the
mismatch deck runs that way (84 s a sample). The common width of the eight lines moves with the delay line and
changes the bandwidth only, while the line-to-line figures are what the model's paths take.

## The weight trim across mismatch

For every sample, trim_mc runs the gm deck and the bank deck at 27 C and 1.8 V and follows the production procedure.
The factors a_i come from the bank's C and Ct, the Gm gates and the 15 fF wire estimate, gm+ (1-a0) is brought to
gm- (1-a0)(1-a1)(1-a2) and gm0 (1-a0)(1-a1) to sqrt(2) times it, and each trim takes the nearest of its 64 codes.
The fractional code at which a tap meets its target is the nearest code moved by the remaining error over the trim's
mean step (code 0 to code 63), so a target outside the range lands below 0 or above 63. The figure
weight_margin_codes is the smaller distance of the two fractional codes to the nearer end of 0 .. 63, and it must
not be negative. The bank deck of a sample draws with the seed moved by 1000, so that it does not repeat the gm
deck's draws.

The trim_mc run (30 samples, 4.7 CPU-minutes in all):

| figure | mean | spread of 30 |
|---|---|---|
| correction that gm+ needs at code 32 | -0.32 % | -0.78 .. +0.24 % |
| correction that gm0 needs at code 32 | -0.36 % | -0.76 .. +0.03 % |
| wto chosen | 30.1 | 27 .. 32 |
| wtc chosen | 29.5 | 26 .. 32 |
| weight_margin_codes | 29.0 | 26.5 .. 31.1 |
| gm+ (1-a0) over its target after trim | 0.99991 | 0.99759 .. 1.00096 |
| gm0 (1-a0)(1-a1) over its target after trim | 0.99991 | 0.99877 .. 1.00073 |

The range (gm+ -6.5 .. +6.4 %, gm0 -4.6 .. +4.5 % about code 32 in these samples) covers every sample with more than
26 codes to spare, so the range is not what limits the trim. A scratch copy of the gm deck with the Gm lines biased
by the working tree's navpf_bias (about 4.5 uA a unit against 2.5 uA) gave a margin of 26.8 .. 31.2 codes, computed
with the script's own functions from that run's gm figures and the blk_bank_mc run's bank figures.

The steps limit it. At nominal the steps are 0.192 % (wto) and 0.136 % (wtc) and monotonic. With mismatch the
largest step reaches 0.67 % on either trim, over the 0.25 % of the specification in 30 of 30 samples for wto and 21
of 30 for wtc, and the trim is not monotonic in 21 (wto) and 15 (wtc) of 30. The splitter's shares (pfet W=0.42
L=0.2, sigma of Vth about 20 mV each) work in weak inversion at about 29 nA, where that sigma is about half of n
kT/q, so each share's current spreads by roughly half its value (an estimate from the kit's parameters). The largest
steps sit at the major carries (entering codes 32, 16, 8, 48 and 56 in most samples), where one group of shares
hands over to another. The residue after trim follows, and gm+ stays up to 0.24 % from its target, against 0.1 % for
half a nominal step. Larger shares or shares in strong inversion would cut this. The rows wtc_step and wto_step are
measured without mismatch. With the working tree's bias the picture is the same (largest step up to 0.46 % on wtc
and 0.80 % on wto, not monotonic in 19 and 21 of 30 samples).

## In CI

The gm mismatch deck is now biased by navpf_bias's gm lines (commit d215397), and CI runs it and the coverage
command with 30 samples at tt. CI run 7 (README) reads weight_trim_range 26.8 codes at least (met) and the largest
steps 0.459 % (wtc_step_mc, 20 of 30 samples over 0.25 %) and 0.804 % (wto_step_mc, 30 of 30 over), missed and
listed in signoff/pending. The spreads in the tables above were taken on the 2.5 uA stand-in and are still the ones
to give the model until the decks are rerun for it.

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
| phase width, all eight lines together | 58.763 ns | 23 ps | 58.723 .. 58.810 ns | blk_phasegen_mc, lean generator |
| phase width, line to line within a sample | | 8.4 ps (0.014 %) | 51 ps widest less narrowest | blk_phasegen_mc, lean generator |
| rising-edge skew, line to line | | 7.4 ps | 35 ps latest less earliest | blk_phasegen_mc, lean generator |
| falling-edge skew, line to line | | 4.2 ps | 20 ps latest less earliest | blk_phasegen_mc, lean generator |

The MIM capacitors match to a few parts in 100,000, and the tap capacitance moves only with the Gm gates, so path
gains and the factors a follow the switches and the transconductors. The read switches spread most (2 %), but their
Ron x Ct is about 0.15 ns (62 fF of tap node) against a 59 ns phase, so a read settles long before its phase ends
whatever its switch (an estimate, not simulated).

The phase generator's rows are those of the lean generator (273 hand-made MOSFETs), from `signoff sim
benches/long.toml blk_phasegen_mc --corner tt --samples 30` on 2026-12-22 (build/work/pg/mc30 of the change that
built it). The kit-cell generator gave 58.913 ns (sigma 23 ps), and line to line 7.3, 5.5 and 4.7 ps for width,
rising and falling skew. The phase generator's line-to-line differences are a few picoseconds, below the numerical error of the block deck's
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

The trim_mc run on the segmented trim cell (doc/notes/gm-trim-mismatch.md), `signoff sim signoff/navpf.toml
trim_mc --corner tt --samples 30` of 2026-12-21 15:51 (run folder build/work/trim/f_trim_mc, 6.0 CPU-minutes):

| figure | mean | spread of 30 |
|---|---|---|
| correction that gm+ needs at code 32 | -0.38 % | -0.67 .. -0.15 % |
| correction that gm0 needs at code 32 | -0.33 % | -0.63 .. -0.02 % |
| wto chosen | 29.5 | 27 .. 31 |
| wtc chosen | 29.7 | 28 .. 32 |
| weight_margin_codes | 29.2 | 27.5 .. 30.6 |
| gm+ (1-a0) over its target after trim | 1.0001 | 0.99926 .. 1.00060 |
| gm0 (1-a0)(1-a1) over its target after trim | 1.0000 | 0.99929 .. 1.00070 |

The range (at least -4.5 .. +4.4 % for gm+ and -4.6 .. +4.5 % for gm0 about code 32 in the 30 samples of blk_gm_mc)
covers every sample with more than 27 codes to spare, so the range is not what limits the trim.

The steps were the limit of the first trim cell: with mismatch its largest step reached 0.459 % (wtc) and 0.804 %
(wto), over the 0.25 % in 20 and 30 of 30 samples and not monotonic in most (CI run 8). Its shares (pfet W=0.42
L=0.2) ran in weak inversion, where a share's current spreads by about a third, and the largest steps sat at the
major carries. The present cell has long LVT shares in moderate inversion and a thermometer-coded top (three
segments of 16 shares), and the outer tap's trim gm is 0.56 gm_u, so both taps step by 0.15 % at tt. The blk_gm_mc
run of 2026-12-21 15:45 (build/work/trim/f_mc, 5.9 CPU-minutes) reads a largest step of 0.189 % (wtc) and 0.192 %
(wto), none of the 30 samples over 0.20 %, and every step positive (at least 0.106 % and 0.076 %). The largest steps
still sit at carries (entering codes 16, 32, 56 or 8 in most samples) but are now within half a step of the rest.
The residue after trim follows: gm+ and gm0 stay within 0.074 % of their targets, against 0.24 % with the first
cell. The rows wtc_step and wto_step are measured without mismatch at the corners.

## In CI

The gm mismatch deck is biased by navpf_bias's gm lines, and CI runs it and the coverage command with 30 samples at
tt. CI run 7 (README) read the largest steps 0.459 % (wtc_step_mc) and 0.804 % (wto_step_mc), missed, on the first
trim cell. CI run 9, on the trim cells with long shares and a segmented top (doc/notes/gm-trim-mismatch.md), reads
0.189 % and 0.192 % at most, met in all 30 samples, and weight_trim_range 27.5 codes at least. The spreads in the
tables above were taken on the 2.5 uA stand-in and are still the ones to give the model until the decks are rerun
for it.

## The mismatch bench with the model

The bench mc (benches/mc.py) takes over trim_mc and blk_gm_mc, so that no mismatch deck runs twice. Each of its 30
samples at tt runs four block decks at 27 C and 1.8 V, one at a time: the transconductor deck gm.sp on navpf_gm
with every unit of the three taps a separate instance (the production netlist with its units spread out, so a slip
in navpf_gm's unit counts reaches the bench), the bank's taps deck (C of each path side, Ct, Ron), the input
resistors and the summing amplifier. Each deck draws its own seed (the sample's seed moved by a named offset). The
phase generator's timing is its nominal one at tt (NAVPF design review, fourth round, V4). The production procedure
(benches/production.py) then chooses the codes, and the model runs the production bench's wake, 6 MHz and 10 MHz
runs at those codes and at the raw codes 32/32.

A trial of two samples (`signoff sim signoff/navpf.toml mc --corner tt --samples 2`, build/work/lead/mc2) gave
codes 29 to 31 (wtc) and 28 to 29 (wto), weight margin 28.3 codes at least, steps 0.174 % (wtc) and 0.170 % (wto)
at most, hr3 67.7 to 73.2 dB and hr5 79.2 to 83.1 dB after trim, and hr3 59.3 to 63.8 dB and hr5 69.6 to 72.4 dB at
the raw codes. A sample costs about 13 CPU-s of block decks and 10 of model runs. The planted fault
gm_minus_unit_missing (Gm- with 11 units) applied to the same two samples (build/work/lead/mc2_fault) read hr3
40.0 dB at most after trim, and weight_trim_range -28.5 codes: the outer trim cannot reach the 8.3 % it needs.

Like the transistors' figures, the model's hr3 and hr5 are read over 10 to 11 us and still rise there by about 1 to
3 dB a microsecond, so they are not settled figures, nor bounds of them (note "Harmonic rejection: what sets the
residue at 11 us").

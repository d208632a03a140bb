# Drawn bank: 4.8 % more capacitance a path than the schematic

**What was seen.** On the extracted bank the block deck reads 36.24 pF a path at tt (38.68 schematic at ss_cold
becomes 40.36, 30.64 at ff_hot becomes 32.32) against the schematic's 34.56 pF, and the production bench at tt
chose bandwidth code 12 in place of 13 (signoff/bank.toml run of commit 32d1011, blk_bank; build/work/ext/trim_tt).

**Cause.** Magic's extraction lists each stacked pair's kit MIM devices at their drawn 46.28 um and, beside them,
about 180 fF between the met4 plate and the met3 sheet and about 150 fF between the plate and met5: the plates'
overlap area at the metal-to-metal rates, although capm and capm2 lie between them at the plate's own potential
(extraction of one stacked pair alone, in a trial project). Four pairs a path give about 1.3 pF; the tracks,
collector line and switch drains the rest.

**What we do.** Nothing in the layout: the excess is the same for every path (row path_match, 0.0128 % at tt), so
matching is untouched, and the production procedure reads C from the extracted bank's block deck, so the bandwidth
code absorbs it (predicted 99.2 kHz, measured 101.4 kHz at tt). We keep it as an extraction figure, likely an
overestimate of the real plates, which makes the bandwidth trim's range the thing to watch: code 12 of 0..31 at tt.

# Gm trim: series strings of contract devices give 0.68, not 0.75, of the current

**What failed.** The trim cell's tails and sinks are three strings of four contract devices in series
(meant as 3/4 of one device). With the degeneration at 4/3 of the unit's, the Gm block deck (tt) gave a
trim cell of 0.63 gm_u: steps of 0.118% (Gm0) and 0.167% (Gm+) instead of 0.14% and 0.20%.

**Cause.** A string of four W=2 L=2 devices acts as one W=2 L=8 device exactly, but the kit's model of
an L=8 device carries 0.226 (not 0.25) of an L=2 device's current at the same gate voltage, so the
tail is 1.69 uA instead of 1.875 uA and the pair's 2/gm is larger than scaled.

**Fix.** The trim's degeneration is set for 0.75 gm_u at tt instead of 4/3 of the unit's: three
high_po segments w=0.35 l=34.2 (about 105 kOhm). Steps at tt: 0.136% of Gm0, 0.192% of Gm+. The ratio
of trim to unit gm now depends a little on the corner (see the block deck at ss_cold and ff_hot).

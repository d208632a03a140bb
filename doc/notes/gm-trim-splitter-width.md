# Gm trim: wide splitter devices broke the binary weights

**What failed.** With each bit of the trim splitter drawn as one device of width 2^bit x 0.42 um, the Gm
block deck (tt) printed a trim contribution of -0.88 uS at mid code (it must be 0) and a step of
-1.4% of Gm0 at the 31 to 32 code transition (non-monotonic; the limit is 0.25%).

**Cause.** The splitter devices (pfet_01v8, L = 0.2 um) work in weak inversion, where narrow-width
effects make the current per um of a 0.42 um device differ from that of a 13.4 um device, so a single
bit-5 device did not equal the 32 shares of the lower bits plus the fixed share.

**Fix.** Every share is a separate W = 0.42 um instance (2^bit of them per bit and direction). At tt:
step 0.136% of Gm0 and 0.192% of Gm+, uniform and monotonic, and code 32 adds nothing.

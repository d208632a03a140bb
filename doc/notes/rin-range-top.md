# navpf_rin: top of the trim range short after the bypass switches

**What failed.** The first cut (fixed part 0.70 Rmid, binary-weighted bypass switches) gave Rin(31)/Rin(15) =
1.303 and Rin(0)/Rin(15) = 0.716 at every corner, against 1.32 and 0.70 for the law Rmid (0.70 + 0.02 code).
At ff (low R and low C, trim chosen at 27 C) the plan needs about +31 %, so the top code had about 1 % to spare
at best.

**Cause.** The bypass switches stay in series while their bits are 0: with Ron_b = k Rseg_b (k = 0.042 at tt)
Rin = Ru25 (F + 0.62 k + 0.02 (1-k) code), which lifts code 0 by 0.026 Ru25 and compresses the slope by (1-k).

**Fix.** Fixed part F = 0.66 Ru25 instead of 0.70 (one unit fewer in the fixed string), unit length retuned for
Rin(15) = 11.3 kOhm. Now 0.704 .. 1.316 of Rmid at tt, ss_cold and ff_hot; the largest step is 2.81 % (code 0 to 1),
below the 2.9 % limit, and no step is negative at any corner.

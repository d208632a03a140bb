# navpf_rin: bandwidth trim range too narrow for ff_hot

**What failed.** The trim procedure chose bwt 30 at ff_hot and 3 at ss_cold (long run 1), and 31 at ff_hot
before that. The law Rin = Rmid (0.70 + 0.02 code) spans 0.70 to 1.32 of Rmid, while the R that gives 100 kHz
moves from 0.758 of its own corner's Rmid at ss_cold to 1.305 at ff_hot. The top code was nearly used up, so a
crossed corner or a shift of the bank's capacitance would have found no code.

**Cause.** The bandwidth follows 1 / (R C), and both R (high_po) and C (MIM) have their own corners: the R C product
that 100 kHz needs differs by a factor of 1.72 between ss_cold (R and C high) and ff_hot (R and C low) at the trim
procedure's 27 C and 1.8 V. A 5-bit law of step 0.02 spans only a factor of 1.88 from code 0 to 31, and the
bypass switches' Ron compresses its slope by another 4%, which left about one code to spare at either end.

**Fix.** The law is now about Rin = Rmid (0.67 + 0.025 code), with Rmid the R that tt needs. The bits keep their
0.5, 1, 2, 4 and 8 units; the fixed part drops from 16.5 to 12.5 units (the assist section from 15 to 12 units,
the rest from 1.5 to 0.5), and the unit grows from l = 2.82 to 3.72 um (R_u about 568 ohm at tt) to keep the codes
centred. The largest step (code 0 to 1) is 3.72% at tt and 3.81% at the crossed corner ss_cold_hv, below the
4% of the specification, and no step is negative.

The trim procedure's block stage (benches/trim.py, `choose`, run alone through the trim_blocks bench of
benches/crossed.toml; no whole-circuit run) then picks:

| corner | bwt | R that 100 kHz needs, as a fractional code |
|---|---|---|
| tt | 13 | 13.47 |
| ss_cold (and ss_cold_hv) | 4 | 4.33 |
| ff_hot (and ff_hot_lv) | 27 | 26.94 |
| ss_cold_rclow | 26 | 26.05 |
| ff_hot_rchigh | 5 | 5.03 |

The block stage runs at 27 C and 1.8 V, so ss_cold_hv and ff_hot_lv share their codes with ss_cold and ff_hot.
A wider margin than about 1.1 codes beyond code 3 and code 28 would need a step above 4% at code 0.

The mid code 15 that the gain and wake benches use now gives 11.49 kOhm at tt instead of 11.29 kOhm (1.7% more R,
so about 2% longer settling). The assist shorts 12 units, 59% of Rin at code 15, and the bank's RC with assist
falls to 0.424 of normal at tt (0.400 before).

Later change: the assist's bypass now runs from the pin to the ninth assist unit, so 3.5 units stay in while assist
is high at every code (doc/notes/gain-settling.md). The bandwidth law with assist low is unchanged.

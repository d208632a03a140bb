# TIA: output common mode 60 to 90 mV below vcm

**What failed.** With the vcm-side drains of the CMFB pairs at vss, the block deck printed vocm_v =
0.528 (tt), 0.537 (ss_cold), 0.507 (ff_hot) against 0.6 V; the output swing is only +-50 mV.

**Cause.** The CMFB's LVT pairs (L = 0.35 um) had 0.27 V across the output-side device (drain on the
vcmfb diode) and 1.07 V across the vcm-side device (drain at vss); DIBL made the two currents differ
at equal gates, so the loop settled where the gates differed by about 70 mV.

**Fix.** The vcm-side drains go to a replica of the vcmfb diode (vcmr), so both halves of each pair
work at the same drain voltage: vocm_v = 0.588 / 0.587 / 0.587 V (tt / ss_cold / ff_hot).

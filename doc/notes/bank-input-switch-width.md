# navpf_bank: input switch at W = 5 um is twice the planned Ron

**What failed.** The plan gives the input switch as LVT NMOS, L = 0.15 um, W about 5 um, Ron about 115 ohm
(1 % of the 11.5 kOhm series R). A DC sweep of one switch with its channel at 0.5 V and the gate at vdda gave
241 ohm at tt, 296 ohm at ss_cold and 215 ohm at ff_hot for W = 5 um: 2.1 % to 2.6 % of R.

**Cause.** With the source at 0.5 V the LVT device has Vgs = 1.3 V and body effect on its threshold; its
on-resistance is about 1.2 kOhm x um at tt (1.5 kOhm x um at ss_cold), not the 0.6 kOhm x um the estimate used.

**Fix.** W = 13 um. The bank deck gives ron_in_ohm = 93 (tt), 108 (ss_cold), 86 (ff_hot): at most 0.94 % of
11.5 kOhm. The cost is a larger junction on bp: c_bp_off_pf is about 0.09 pF (8 input-switch drains and the
wire estimate), 0.27 % of a path's C, carried from one path to the next at each phase edge.

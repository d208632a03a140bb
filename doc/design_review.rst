NAVPF design review
===================

The plan (NAVPF architecture plan) was reviewed before design work by readers who had no part in it and were
given only the specification and the plan (NAVPF specification, section 10). Their findings R0 to R11 and the
fixes are carried by the plan; a second review of the plan added cases C1 and C2, the review of the first
circuit added S1 to S6, the review of the production bench and the lean phase generator T1 to T5, the drawn
bank L1 to L3, and the review of the circuit as landed and of the model's plan U1, U2 and V1 to V5. This
table keeps, for each finding, the failing case, its severity, the fix (or the reason for none), the test or run that covers it, and
its result so far. "Result so far" names the run that gave it; a finding whose run has not been made says so.
CI runs 14 to 16 and long run 5 are named in the README; the earlier runs, long run 4 among them, in
doc/notes/run-history.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - result so far
   * - R0
     - A live centre tap reads the capacitor that the input is charging: the charging ripple enters the sum
       (ideal HR3 37.4 dB, HR5 35.7 dB).
     - blocks hr3, hr5
     - Held taps: during phase k the transconductors read paths k-1, k-2, k-3 (navpf_bank read switches on
       phase lines j+1, j+2, j+3).
     - bank block deck (benches/blocks/bank.sp: tap I, phase K, path read); trim bench hr3, hr5
     - bank block deck at tt, ss_cold, ff_hot (schematic): in phase k tap i reads path k-1-i, 24 of 24, no error; row tap_routing in CI (signoff/bank.toml, on the extracted bank since CI run 15: 0 errors at every corner); long run 1: hr3 75.4, 61.5, 69.9 dB and hr5 72.3, 68.3, 77.5 dB after trim (tt, ss_cold, ff_hot)
   * - R1
     - Rf from a single-ended gain formula: the differential gain is 2 G gm_u Rf, so +6 dB.
     - blocks gain_tt, gain
     - Rf about 2.9 kOhm; the TIA's transimpedance from its block deck.
     - tia block deck (zt_ohm); gain bench (gain_tt, gain)
     - tia block deck at tt (schematic): zt_ohm 5711 = 2 Rf, pole 53 MHz; gain bench in CI run 3, with Rf 4% longer since: -0.163 dB at tt (gain_tt met), +0.284 dB at ss_cold, -1.197 dB at ff_hot (row gain missed there, signoff/pending)
   * - R2
     - Tap nodes keep the previous path's voltage and dump it at each read; ratio-only trim leaves HR3 47 to
       50 dB.
     - blocks hr3, hr3_mc
     - Tap reset (gp_i to gn_i) in every non-overlap gap; trim sets 1/(1-a) : sqrt2/(1-a)^2 : 1/(1-a)^3;
       Ct/C <= 0.5%.
     - bank block deck (c_path_pf, ct_bank_pf, a_pct); trim bench (a_tap*_pct, hr3, hr5)
     - bank deck: the bank's share of Ct 0.015 pF; trim bench block stage in CI: a = 0.16 to 0.25% a tap over the three corners (at most 0.5%)
   * - R3
     - With en low clk16 still toggles into latch clock gates: 1.2 to 1.5 uA of power-down current.
     - blocks ipd
     - One static NAND2 at the clk16 pin with en as its controlling input (rtl/navpf_seq.sv).
     - pd bench at ff_hot with clk16 running at 1 ns edges
     - pd bench at ff_hot in CI run 3 (schematic): 0.297 uA with clk16 running at 1 ns edges (at most 1 uA): met
   * - R4
     - A short power-down freezes the carrier pattern in the bank; waking at another carrier phase takes longer
       than from empty.
     - bench measures the wrong case; margin
     - Equalise each path's P and N capacitors while phase_en is low (navpf_bank, eq from navpf_phasegen).
     - wake bench: carrier on, power-down of 2 us, en high
     - CI run 3 (carrier pattern in the bank, 2 us power-down, en high): 1% of the final amplitude 6.53 (tt), 11.82 (ss_cold), 5.22 us (ff_hot) after en
   * - R5
     - Bandwidth trim range and step: the code saturates at ff, and the step at ss exceeds 4%.
     - margin on bw, rej500; step above limit
     - 5 bits, now Rin = Rmid (0.67 + 0.025 code) (doc/notes/rin-trim-range.md; before 0.70 + 0.02 code).
     - rin block deck (r_codeN_ohm, step_max_pct) at each corner; trim bench bw
     - rin block deck (CI run 6): step at most 3.72% (tt), 3.70% (ss_cold), 3.71% (ff_hot); long run 2 chose bwt 13 (tt), 4 (ss_cold), 27 (ff_hot), and the block stage picks 26 and 5 at the crossed passive corners (long run 1 had chosen 14, 3 and 30)
   * - R6
     - Weight trim as a fraction of one unit steps 0.26% on the 12-unit Gm+.
     - step above limit
     - 0.75-unit trim cell with a 6-bit offset-binary splitter.
     - gm block deck (gm per code, step_max_*_pct)
     - gm block deck: largest step 0.136% (Gm0) and 0.192% (Gm+) at tt, 0.142% and 0.2015% at ss_cold, 0.131% and 0.186% at ff_hot; rows wtc_step and wto_step in CI
   * - R7
     - Bandwidth trim aimed at R x C alone misses tap loading and gaps (ff_hot near 112 of 115 kHz).
     - margin on bw
     - The trim bench predicts the bandwidth from R, C, a and the phase width, and picks bwt nearest 100 kHz.
     - trim bench (bw_pred_khz beside bw_khz) at every corner
     - long run 1: predicted 99.9 (tt), 99.4 (ss_cold), 100.7 kHz (ff_hot) at the chosen codes, measured 103.6, 101.0, 103.0 kHz; CI run 12: predicted 101.1, 101.0, 100.0 kHz, measured 103.6, 101.6, 100.9 kHz (production bench, in CI)
   * - R8
     - The model's passband gain had no block-simulated absolute gm or TIA gain.
     - agree measures nothing
     - The gm and tia block decks print absolute gm per tap and the transimpedance and pole.
     - gm and tia block decks; the agree bench (not built yet: pending)
     - the model is not built yet (signoff/pending)
   * - R9
     - Trim as one serial job per corner does not fit CI.
     - CI does not fit
     - One deck per tone in parallel inside the trim command; settle assist; bench minutes from timed runs; the
       README keeps the measured times.
     - CI wall time; bench times in the README
     - CI runs 3 and 4: 177.9 and 180.8 CPU-minutes with gain and wake at every corner; the trim bench's four runs a corner do not fit beside them and run outside CI (doc/notes/ci-budget.md)
   * - R10
     - Noise budget over 30 nV/rtHz; frozen-phase .noise cannot see Rin.
     - stretch row; method blind
     - R 11.5 kOhm, C 34.5 pF; Rin term as 4kTR x 1.053; .noise for Gm, Rf and TIA referred by the gain.
     - noise bench, which prints that it is an estimate
     - noise bench in CI run 3 (schematic, estimate from .noise): 45.9 to 63.5 nV/rtHz, the worst at ff_hot; the stretch row is missed (signoff/pending)
   * - R11
     - At ss_cold with mid codes the bandwidth is -21%: wake-up about 21.3 of 25 us.
     - margin on wake
     - Settle assist in the sequencer (assist bypasses about 60% of Rin); ready from the measured settling.
     - wake bench at ss_cold
     - CI run 3 (wake bench, mid codes): 11.82 us at ss_cold, 6.53 us at tt, 5.22 us at ff_hot (at most 25 us)
   * - C1
     - The ready flag can rise before the output has settled: the assisted amplitude overshoots the final one
       and the slowest corner to settle need not be ss_cold; no row checked it.
     - wrong ready; no row
     - Ready count set above the longest settling over the corners; the wake bench prints ready_margin_us, and the
       project's own row ready_after_settle requires it to be at least 0.
     - wake bench, row ready_after_settle, at every corner
     - CI run 3: ready 7.61 (tt), 2.33 (ss_cold), 8.93 us (ff_hot) after the output settled: met. CI run 9 (bias
       wait 1.5 us, assist through 3.5 units for 3 us): 6.95 (tt), 9.74 (ss_cold), 7.02 us (ff_hot). CI run 12, at
       trimmed codes in the production bench: 7.35 (tt), 9.48 (ss_cold), 5.17 us (ff_hot)
   * - C2
     - A first-order fit overstates the 500 kHz rejection and can hide a miss.
     - rej500 could pass falsely
     - rej500_db is taken directly from the measured 1.5 MHz and 2.5 MHz gains against the measured 2 MHz gain,
       the worse side. The bandwidth comes from the time constant of the carrier's envelope after a step (band
       run of the production bench), checked against the five tones near the 3 dB points in steady state
       (`make long`; meas/navpf_meas.py, whose tests refuse a fit far from the 3 dB point or to a small step).
     - production bench (rej500_low_db, rej500_high_db, rej500_db, bw_khz); band5 in make long; tests/test_meas.py
     - long run 2 (trim bench outside CI, circuit of CI run 6): rej500 17.8 (tt), 18.0 (ss_cold), 18.1 dB (ff_hot), the low side worse; bandwidth 104.8, 102.8, 102.0 kHz (long run 1: 17.9, 18.1, 18.0 dB and 103.6, 101.0, 103.0 kHz). CI run 12: rej500 17.86, 18.08, 18.07 dB, the low side worse; bandwidth 103.6, 101.6, 100.9 kHz from the step, and 104.6, 102.6, 101.7 kHz from the five tones in steady state (long run 4, within 1.0%)
   * - S1
     - The first circuit's gain moves -1.77 dB at ff_hot: gm_u is half set by the MOS gm at a fixed current while
       Rf follows poly and temperature.
     - row gain missed
     - The Gm units' and trim cells' tails and sinks run from a constant-gm core in navpf_bias (copies of the pair
       device over a high_po resistor), so gm follows 1/R; Rf recentred for tt (doc/notes/gain-budget.md).
     - gain bench at every corner; gm and bias block decks
     - gain bench on commit d215397's circuit (build/work/bias/gain2_*, 2026-12-21): -0.004 dB (tt), -0.341 dB
       (ss_cold), -0.310 dB (ff_hot), met everywhere, ss_cold 0.06 dB inside the 0.4 dB goal; CI run 5 in the
       README. CI run 9, with the assist that leaves the bank settled by 11 us (doc/notes/gain-settling.md):
       +0.084 (tt), -0.127 (ss_cold), -0.312 dB (ff_hot), drift 0.013 dB at most
   * - S2
     - The constant-gm core alone leaves ss_cold about 0.6 dB low: part of the gain lies outside gm and Rf, and the
       pair's body effect makes the degeneration n Rs.
     - row gain at the edge
     - A gain budget per block at each corner: Zt is 2 Rf within 0.1%; the rest (bank sampling, read-out, tap
       sharing) is -1.09 dB at tt and ff_hot and about 0.15 dB lower at ss_cold once settled; the core's density
       (16 copies, Rb l = 40 um) balances ss_cold against ff_hot.
     - gain budget table from block decks (doc/notes/gain-budget.md)
     - build/work/bias runs, 2026-12-21: about 0.1 dB at ss_cold not assigned (phase widths suspected)
   * - S3
     - Tails moved by the core against sinks on the reference mirror would lift the summing nodes at ff_hot.
     - gain and weight trim at ff_hot
     - Tails and sinks from the same core through one NMOS mirror; the core starts from the reference and is off in
       power-down (doc/notes/bias-core-leak.md).
     - operating points at ss_cold and ff_hot (gm deck); bias_start row; ipd row; crossed corners
     - gm deck: wtc_step 0.140 / 0.144 / 0.134 %, wto_step 0.197 / 0.203 / 0.189 % (tt / ss_cold / ff_hot); core
       starts 0.56 to 0.70 us after bias_en at every corner; ipd 0.297 uA at ff_hot (build/work/bias); crossed
       corners (build/work/int/x_*): bias and start-up met at all four, pm_dm missed at two (signoff/pending);
       under mismatch the trim steps reach 0.46 % (wtc) and 0.80 % (wto) against 0.25 % (blk_gm_mc, 30 samples,
       build/work/int/gm_mc; pending) while the trim range covers every sample with 26.8 codes to spare (trim_mc).
       Trim cells with long LVT shares and a segmented top (doc/notes/gm-trim-mismatch.md): 0.189 % (wtc) and
       0.192 % (wto) at most over 30 samples, met, range 27.5 codes to spare (CI run 9); bias lines settle in
       1.07 us at ss_cold against the 1.5 us wait (doc/notes/bias-wait.md); pm_dm 71.2 deg at least at the
       crossed corners after the compensation change (doc/notes/tia-crossed-compensation.md)
   * - S4
     - A non-overlap window from one delay element cannot place the tap-reset gap, and the delay line's cascade at
       both gclk edges costs time points.
     - hr3, hr5, bw; CPU
     - Seven rising-edge taps kept; each stage gated by gclk, so the line clears at once when gclk falls; the gap
       gate also takes gclk (doc/notes/phasegen-falling-cascade.md).
     - phasegen block deck at every corner (gap margins, widths, hold, recovery)
     - phasegen deck (schematic, 2026-12-21): gap margins 1.08/0.88 (tt), 2.04/1.63 (ss_cold), 0.74/0.61 ns
       (ff_hot); hold margin 0.155, 0.328, 0.087 ns; no order error; two ones clear in 6 cycles and all zeros in 1;
       time points of the block alone at tt 1,086 against 1,434 a microsecond; row phase_order_* in every
       whole-circuit bench
   * - S5
     - 30 mismatch samples of the block decks and three 11 us gain runs with the transistor sequencer already use
       most of CI's 180 CPU-minutes.
     - CI over its time
     - Gm units as one instance a tap with m on every device, device bypass, the falling-edge cascade removed; the
       wake and trim benches on the co-simulated sequencer with xtrtol=7 (35% less CPU a microsecond); the trim
       bench outside CI (make long) after three recorded attempts (doc/notes/ci-budget.md).
     - .ci/run's CPU time in the README
     - CI runs 3 and 4: 177.9 and 180.8 CPU-minutes with gain and wake at every corner; profile and settings in
       doc/notes/sim-cost-levers.md; the trim bench with every accurate lever is estimated at about 236 CPU-minutes
       of CI, so it stays outside; CI run 5 in the README
   * - S6
     - At ff_hot the kit flops change state with no clock edge: their netlists carry no junction areas; the
       counter saturates with count != READY_AT, so a passed count wraps.
     - every figure at ff_hot; wake, ready
     - Kit cells with their diffusion (tools/kitcells.py, ahead of the kit's copies); counter compare with
       count < READY_AT, held once ready (doc/notes/seq-counter-upset.md); phase-order count in every
       whole-circuit bench.
     - phase_order_gain, _wake, _pd rows at every corner in CI; phase_order_trim by make long
     - CI run 3: no phase-order error in the gain, wake and pd benches at tt, ss_cold and ff_hot; long runs 1 and 2: none in the trim bench's twelve whole-circuit runs each; CI run 7: none in the gain, wake and pd benches on the constant-gm bias; the wake bench at ff_hot raises ready at 14.15 us after en, as at tt
   * - T1
     - The budget for CI with the production bench was first written with a corner ratio of 1.1 and without
       stab, noise, pd, the model's block decks, the layout checks and the build.
     - CI over its time
     - Every job in the plan's budget table with the measured corner ratios and 15% margin; the production bench
       in CI with a band run of 11 us (bandwidth from the carrier step, five tones in steady state only in
       `make long`); the lean phase generator (20 CPU-s a simulated microsecond) next if CI passes 180.
     - .ci/run's CPU time and each bench's in the README
     - CI run 12 (commit 0e90792, 8 cores): 217.0 CPU-minutes with the kit-cell phase generator. CI run 14
       (commit 13b8334, lean phase generator, signoff on a quarter of the cores): 150.9 CPU-minutes, the
       production bench 42.1, 41.5 and 37.2 a corner; within 180 with 16% to spare. CI run 16 (commit eb39ab4, extracted bank): 176.6
       CPU-minutes, within 180 with 2% to spare. The plan's 20 CPU-s a
       simulated microsecond is missed (42.4 on the cost trial's deck): signoff/pending, sim_cost
   * - T2
     - A short chain of fast gates cannot place the window: a fast stage is about 30 ps at ff_hot, so 2 ns of
       non-overlap with the gap inside takes some 80 stages.
     - non-overlap and gap at ff_hot; cost
     - Three delay stages, each a 4 um (the first 4.6 um) NMOS discharging a small node and an inverter that
       sharpens it; the taps clear in one fast gate when gclk falls (doc/notes/phasegen-timing.md).
     - rows phasegen_nonoverlap, _gap, _gap_before, _gap_after, _width_spread, _edge, _hold, _order, _overlap,
       _idle and _recovery from the phasegen block deck at every locked corner in CI, and at the crossed corners by
       benches/crossed.toml
     - Runs build/work/pg/b7_* (lean generator, 273 MOSFETs): non-overlap 2.70 ns at least (ff_hot), gap 0.94 ns,
       gap margins 0.71 / 0.75 ns, widths within 0.015 ns, edges 0.77 ns at most, hold margin 0.038 ns at least,
       recovery in 6 edges, at all seven corners; the same at the locked corners in CI run 14
   * - T3
     - Hand-made gates with standard-threshold PMOS at L 0.15 leak about 30 nA/um at ff_hot; dynamic flops float
       with the clock stopped.
     - ipd at ff_hot
     - Every PMOS that is off in power-down is hvt (or a driver at L 0.18); static flops whose latches hold through
       feedback pass gates. The hvt PMOS at 0.5 um leaks 18 nA at ss_cold in the kit's model, so no device uses that
       length (doc/notes/phasegen-hvt-length-leak.md).
     - phasegen block deck leakage; pd bench at ff_hot
     - Block leakage 7.4 nA at ff_hot and 0.36 nA at ss_cold (b7); ipd 0.298 uA at ff_hot (pd bench,
       build/work/pg/small2_ff_hot), against 0.300 uA with the kit-cell generator; 0.298 uA in CI run 14
   * - T4
     - Moving rows to the production bench inside the project's copy of the limits breaks the lock comparison.
     - CI fails
     - The limits file was reissued with gain_tt, gain and wake on trim.gain_db and trim.t_wake_us and agree on
       trim.dgain_db; the project copied it in the change that builds the bench (commit 55f6382).
     - signoff's lock check
     - CI runs 10 to 12: lock PASS, 2 of 2 items
   * - T5
     - gain_tt at mid codes beside the other corners at trimmed codes: trim moves the gain by about +0.25 dB at
       ss_cold and -0.21 dB at ff_hot against the mid-code figures.
     - gain rows compared at two code sets
     - Every gain row is read at the codes that the production procedure chooses, from the wake run's settled
       2 MHz amplitude (26 to 28 us); the gain bench keeps only iact, at tt.
     - production bench gain_db at every corner
     - CI run 12: +0.041 (tt), -0.007 (ss_cold), -0.479 dB (ff_hot) at codes 30/29/13, 30/30/4, 29/29/27, against
       +0.084, -0.127 and -0.312 dB at mid codes (CI run 9): trim moved them by -0.04, +0.12 and -0.17 dB
   * - L1
     - A linear gradient of MIM capacitance across the 0.26 mm2 array (1 %/mm, say) changes each path by the
       offset of its units' centroid from the array's centre: a path drawn in one block of the array is off by
       about 0.2 % against its neighbours, an error of the order of -54 dB (20 log 0.002) against the 50 dB asked.
     - blocks hr3, hr5 under process gradients
     - Each path's four stacked pairs are one orbit of a quarter turn about the array's centre, so every path's
       centroid is the centre in x and y; a ring of dummy strips and a vss guard grid give every unit the same
       surroundings (layout/navpf_bank.py).
     - row gradient of signoff/bank.toml (benches/bank_gradient.py: the units' nets traced on the drawing, their
       areas checked against the extraction); planted fault bank_swapped_units
     - CI run 15: 0 ppm at the limit of 10 (every path's centroid at the centre); the fault, two units of cp0
       and cp2 traded, reads 123.7 ppm and is caught
   * - L2
     - The tap capacitance a sets the trim's (1-a)^j factors and the predicted bandwidth; drawn tap lines and
       drains differ from the schematic's 10 fF estimate.
     - weight codes and bandwidth code off by the difference
     - Compact read rows (16 switches at 2.6 um, tap lines about 50 um between vss guards); the production
       procedure reads Ct from the bank's block deck, which now runs on the extraction.
     - bank block deck in the production bench's block stage (ct_bank_*_pf, a_pct)
     - Extracted Ct 23.8 / 25.5 / 23.9 fF (Gm+, Gm0, Gm-) at tt, a = 0.345 % (0.311 ss_cold, 0.385 ff_hot), against
       15.4 fF and 0.33 % on the schematic (signoff/bank.toml runs in CI run 15)
   * - L3
     - Path nets that run side by side couple: the first drawn array tied each path to its neighbours by 20 to
       23 fF each, up to 100 fF a net, unevenly (edge units face dummies).
     - hr3, hr5 through unequal paths
     - A vss met2 shield between every two tracks and a met4 guard grid between units
       (doc/notes/bank-track-coupling.md).
     - row path_match of signoff/bank.toml (16 path capacitances from the extracted bank, at most 0.05 % apart)
     - CI run 15: 0.0128 % (tt), 0.0115 % (ss_cold), 0.0143 % (ff_hot)
   * - U1
     - At ff_hot the weight-trim cells' input pair and splitter shares leave saturation (trim_pair_margin_v
       -0.011 V, share_margin_v -0.112 V; -0.021 / -0.167 V at ff_hot_lv), while the codes are chosen at 27 C and
       1.8 V where both are saturated; the cell's sizing comment did not hold.
     - weight trim at the fast corners; a false sizing reason
     - Conducting shares' gates at a raised low level vgl, the pair LVT W=6 L=0.75, half the tail and shares twice
       as wide (doc/notes/gm-trim-headroom.md), with the reasons beside the devices.
     - rows trim_pair_headroom and trim_share_headroom (summing nodes at vcm) at every corner; blk_gm at the
       crossed corners
     - blk_gm, build/work/u12/u_gm_C: pair 0.049 V and shares 0.086 V at vcm at least at the locked corners
       (ff_hot), 0.043 V at least at the crossed ones (ff_hot_lv, shares at 0.6 V), 0.003 V at vcm at
       ff_hot_rchigh; steps 0.150 % at most; under mismatch 0.213 / 0.196 % (build/work/u12/s_gmmc_tt)
   * - U2
     - The transconductors' tails and sinks do not carry one current (idc_sum_ua -14.1 uA at ss_cold, about
       30 uA at ss_cold_rclow and ff_hot_lv), so the difference flows through Rf and moves the summing nodes by
       some 40 mV; the whole circuit had never run at a fast die at 1.62 V and 85 C.
     - gain and trim headroom at crossed corners
     - A servo in navpf_bias trims the tail line: a replica half unit at vcm compared by a five-transistor
       amplifier, switched off in power-down (doc/notes/gm-current-balance.md, bias-servo-powerdown.md).
     - row gm_current_balance (at most 3 uA, summing nodes at vcm) at every corner; the production bench once at
       ff_hot_lv
     - 0.6 to 2.1 uA at the seven corners (build/work/u12/u_gm_C); production bench at ff_hot_lv gain -0.854 dB
       against -0.860 before, hd3 -62.2 against -57.3 dBc (doc/notes/crossed-corners.md)
   * - V1
     - The plan took the tap capacitance from the bank's deck alone (23.8 / 25.5 / 23.9 fF at tt); the production
       procedure also counts the transconductor's input and 15 fF of wire, so the model would read a as 0.07 %
       instead of 0.20 %, +0.25 / +0.17 / +0.46 dB against the transistors, and a false 0.3 % residue between Gm+
       and Gm- across mismatch.
     - agree nearly missed; mismatch figures untrue
     - The model's Ct_j comes from the procedure's own tap_shares() (benches/production.py, shared by the
       production bench and the mismatch bench); blk_tia runs in both block stages.
     - production bench: a_tap*_pct beside the model's figures, dgain_db at every corner
     - runs below; the model's agreement in doc/notes/model-agreement.md
   * - V2
     - dgain_db as model minus transistors is negative at ss_cold, and a row with a lone max fails a figure that
       meets it only by being negative; excusing the sign would let a model 3 dB low pass.
     - agree fails on a good model
     - The production bench prints the magnitude as dgain_db and the signed value as gain_model_minus_tr_db,
       which no row reads.
     - row agree at every corner
     - build/work/lead/trim_ss (ss_cold): dgain_db 0.0316, signed +0.0316 dB
   * - V3
     - A model with no control inputs cannot judge ready: from empty without the assist it reaches 1 % after the
       right sequencer's ready (a false failure), and running free from time zero it is always settled.
     - seq_bench untrue either way
     - The model takes gclk, phase_en (equalise while low), assist (r_assist in place of Rin), bias_en and cmfb_en
       (output zero until both are high); its testbench drives them from the sequencer's RTL.
     - the model's wake time beside the transistors' in the production bench; the sequencer's bench (not built
       yet)
     - model wake 5.20 us against 5.18 us on transistors at ss_cold (build/work/lead/trim_ss)
   * - V4
     - The phase generator's mismatch deck needs tight tolerances (84 CPU-s a sample) and buys nothing: with the
       worst recorded pattern hr3 and hr5 at the tone stay above 118 dB.
     - CI over its budget
     - The mismatch bench takes the phase generator's nominal timing at tt (benches/mc.py); its mismatch deck
       stays in make long.
     - .ci/run's CPU time and each bench's in the README
     - see the README's CPU table
   * - V5
     - In the RTL with en low from power-up the edge-triggered reset never fires; with en high at power-up the
       state is whatever the flops woke in, and the hold once ready can freeze bias or phase enables off.
     - seq_reset fails on good logic; a part that says ready while off
     - Reset state reached from en low by level; the hold once ready forces the final enables (the sequencer's
       sign-off).
     - seqreset; seqbench's power-on case; the logic fault
     - not built yet (signoff/pending: seq_bench, seq_reset, logic_bench, reset_test)
   * - W1
     - Wake and ready figures hold only with the co-simulated sequencer; hr at 11 us called bounds; source
       resistance, power-up en unstated.
     - integrator misled
     - documents corrected
     - documents review runs
     - every limit holds; kit-cell tt settles only at ready

NAVPF design review
===================

The plan (NAVPF architecture plan) was reviewed before design work by readers who had no part in it and were
given only the specification and the plan (NAVPF specification, section 10). Their findings R0 to R11 and the
fixes are carried by the plan; a second review of the plan added cases C1 and C2. This table keeps, for each
finding, the failing case, its severity, the fix (or the reason for none), the test or run that covers it, and
its result so far. "Result so far" names the run that gave it; a finding whose run has not been made says so.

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
     - bank block deck at tt, ss_cold, ff_hot (schematic): in phase k tap i reads path k-1-i, 24 of 24, no error; row tap_routing in CI; trim bench's one-tone runs at tt outside CI: hr3 81.4 dB, hr5 71.6 dB after trim
   * - R1
     - Rf from a single-ended gain formula: the differential gain is 2 G gm_u Rf, so +6 dB.
     - blocks gain_tt, gain
     - Rf about 2.9 kOhm; the TIA's transimpedance from its block deck.
     - tia block deck (zt_ohm); gain bench (gain_tt, gain)
     - tia block deck at tt (schematic): zt_ohm 5711 = 2 Rf, pole 53 MHz; gain bench in CI run 1: -0.364 dB at tt (gain_tt met), +0.089 dB at ss_cold, -1.771 dB at ff_hot (row gain missed there, signoff/pending)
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
     - pd bench at ff_hot in CI run 1 (schematic): 0.296 uA with clk16 running at 1 ns edges (at most 1 uA): met
   * - R4
     - A short power-down freezes the carrier pattern in the bank; waking at another carrier phase takes longer
       than from empty.
     - bench measures the wrong case; margin
     - Equalise each path's P and N capacitors while phase_en is low (navpf_bank, eq from navpf_phasegen).
     - wake bench: carrier on, power-down of 2 us, en high
     - wake bench (carrier pattern in the bank, 2 us power-down, en high) at tt outside CI: 1% of the final amplitude 6.21 us after en; it needs about 62 CPU-minutes a corner and stops at its CI limit, so it is not measured in CI (signoff/pending)
   * - R5
     - Bandwidth trim range and step: the code saturates at ff, and the step at ss exceeds 4%.
     - margin on bw, rej500; step above limit
     - 5 bits, Rin = Rmid (0.70 + 0.02 code) (drawn 0.66 fixed part, see doc/notes/rin-range-top.md).
     - rin block deck (r_codeN_ohm, step_max_pct) at each corner; trim bench bw
     - rin block deck: step at most 2.81% (tt), 2.79% (ss_cold), 2.80% (ff_hot); trim bench in CI chose bwt 3 (ss_cold), 15 (tt), 31 (ff_hot): the fast corner at the top of the range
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
     - trim bench in CI: predicted bandwidth 99.3 (tt), 101.1 (ss_cold), 100.3 kHz (ff_hot) at the chosen codes; the measured bandwidth is not in CI yet (signoff/pending)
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
     - missed so far: whole-circuit runs take about 250 s of CPU a simulated microsecond (doc/notes/sim-cost.md); the trim and wake benches stop at their CI limits; bench times are in the README
   * - R10
     - Noise budget over 30 nV/rtHz; frozen-phase .noise cannot see Rin.
     - stretch row; method blind
     - R 11.5 kOhm, C 34.5 pF; Rin term as 4kTR x 1.053; .noise for Gm, Rf and TIA referred by the gain.
     - noise bench, which prints that it is an estimate
     - tia block deck at tt (schematic): zt_ohm 5711 = 2 Rf, pole 53 MHz; gain bench in CI run 1: -0.364 dB at tt (gain_tt met), +0.089 dB at ss_cold, -1.771 dB at ff_hot (row gain missed there, signoff/pending)0
   * - R11
     - At ss_cold with mid codes the bandwidth is -21%: wake-up about 21.3 of 25 us.
     - margin on wake
     - Settle assist in the sequencer (assist bypasses about 60% of Rin); ready from the measured settling.
     - wake bench at ss_cold
     - tia block deck at tt (schematic): zt_ohm 5711 = 2 Rf, pole 53 MHz; gain bench in CI run 1: -0.364 dB at tt (gain_tt met), +0.089 dB at ss_cold, -1.771 dB at ff_hot (row gain missed there, signoff/pending)1
   * - C1
     - The ready flag can rise before the output has settled: the assisted amplitude overshoots the final one
       and the slowest corner to settle need not be ss_cold; no row checked it.
     - wrong ready; no row
     - Ready count set above the longest settling over the corners; the wake bench prints ready_margin_us, and the
       project's own row ready_after_settle requires it to be at least 0.
     - wake bench, row ready_after_settle, at every corner
     - row ready_after_settle added; wake bench at tt outside CI: ready at 14.15 us, 7.94 us after the output settled; the other corners are not measured yet (see R4)
   * - C2
     - A first-order fit overstates the 500 kHz rejection and can hide a miss.
     - rej500 could pass falsely
     - rej500_db is taken directly from the measured 2 MHz, 1.5 MHz and 2.5 MHz gains, the worse side; the
       bandwidth fit uses only the tones at +-62.5 kHz, near the 3 dB points (meas/navpf_meas.py, whose tests refuse
       a fit far from the 3 dB point).
     - trim bench (rej500_low_db, rej500_high_db, rej500_db); tests/test_meas.py
     - measurement code and its tests in place (tests/test_meas.py, tests/test_post.py); the figure is not measured in CI yet (trim bench)

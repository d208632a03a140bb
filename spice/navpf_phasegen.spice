* navpf_phasegen: NAVPF phase generator.
* Eight-stage self-correcting one-hot ring (Q(k+1) <= Q(k), D0 = NOR(Q0..Q6)) clocked on the rising edges
* of gclk (16 MHz), non-overlap window and gap pulse made from one delay line, hand-sized line drivers.
*
* Timing (one rising gclk edge; D = one clkdlybuf4s50_1, rising delay ~0.42 ns at tt, 0.71 ss_cold,
* 0.31 ff_hot; it scales with the gates of the phase path, so margins keep their share of the window):
*   t0 = gclk buffered; t1..t7 = t0 delayed by 1..7 D.
*   window = t0 AND NOT t7 (7 D, ~2.9 ns at tt): wb = NOT window forces every phase line low.
*   ring clock = t1 buffered: the window opens ~1 D before any Q moves, and Q is settled ~5 D before
*   it closes (the ring's clock is delayed against the window, not the other way round).
*   gap = t3 AND NOT t5: starts 3 D after the window opens and ends 2 D before it closes. The phase
*   path has one gate more than the gap path (wb NAND), which delays the phase lines' edges by ~1 D/4;
*   hence 3 D before the gap and 2 D after it, for about equal margins at the 10% levels.
*   pk = Qk AND wb; gap and pk go through the same NAND2 + hand inverter driver shape.
* (dlygate4sd3_1 was tried first: its model at ss_cold is faster than at tt and leaks 18 nA a cell;
*  see doc/notes/phasegen-delay-cell.md.)
* phase_en: async clear of the ring (all lines low at once, also with gclk stopped), released through a
*   falling-edge flop, i.e. half a gclk period (31 ns) away from any ring edge, assuming phase_en moves on
*   rising gclk edges. One-hot starts on the first rising edge after the release.
* eq = NOT phase_en, one hand-sized inverter.
* Standard-threshold devices in the drivers (power-down leakage); kit cells elsewhere.
* Junctions: 0.29 um diffusion extension, ad=as=0.29*W, pd=ps=2*(W+0.29).
*
* Ports fixed by the architecture: gclk phase_en p0 p1 p2 p3 p4 p5 p6 p7 gap eq vddd vss
.subckt navpf_phasegen gclk phase_en p0 p1 p2 p3 p4 p5 p6 p7 gap eq vddd vss

* --- clock input and delay line (rising delays matter; falling ones only have to settle within 31 ns)
XBI gclk vss vss vddd vddd t0 sky130_fd_sc_hd__buf_2
XD1 t0 vss vss vddd vddd t1 sky130_fd_sc_hd__clkdlybuf4s50_1
XD2 t1 vss vss vddd vddd t2 sky130_fd_sc_hd__clkdlybuf4s50_1
XD3 t2 vss vss vddd vddd t3 sky130_fd_sc_hd__clkdlybuf4s50_1
XD4 t3 vss vss vddd vddd t4 sky130_fd_sc_hd__clkdlybuf4s50_1
XD5 t4 vss vss vddd vddd t5 sky130_fd_sc_hd__clkdlybuf4s50_1
XD6 t5 vss vss vddd vddd t6 sky130_fd_sc_hd__clkdlybuf4s50_1
XD7 t6 vss vss vddd vddd t7 sky130_fd_sc_hd__clkdlybuf4s50_1

* --- window (wb = NOT(t0 AND NOT t7)) and gap (gn = NOT(t3 AND NOT t5))
XI7 t7 vss vss vddd vddd t7n sky130_fd_sc_hd__inv_1
XNW t0 t7n vss vss vddd vddd wb sky130_fd_sc_hd__nand2_2
XI5 t5 vss vss vddd vddd t5n sky130_fd_sc_hd__inv_1
XNG t3 t5n vss vss vddd vddd gn sky130_fd_sc_hd__nand2_1

* --- ring clock: t1 buffered to 9 flops
XBC t1 vss vss vddd vddd ckr sky130_fd_sc_hd__clkbuf_4

* --- phase_en: async clear, release on the falling ring-clock edge
XSY ckr phase_en phase_en vss vss vddd vddd ens sky130_fd_sc_hd__dfrtn_1
XBR ens vss vss vddd vddd rstb sky130_fd_sc_hd__buf_2

* --- ring: D0 = NOR(Q0..Q6) = NOR4(Q0..Q3) AND NOR3(Q4..Q6)
XNA q0 q1 q2 q3 vss vss vddd vddd na sky130_fd_sc_hd__nor4_1
XNB q4 q5 q6 vss vss vddd vddd nb sky130_fd_sc_hd__nor3_1
XD0 na nb vss vss vddd vddd d0 sky130_fd_sc_hd__and2_1
XF0 ckr d0 rstb vss vss vddd vddd q0 sky130_fd_sc_hd__dfrtp_1
XF1 ckr q0 rstb vss vss vddd vddd q1 sky130_fd_sc_hd__dfrtp_1
XF2 ckr q1 rstb vss vss vddd vddd q2 sky130_fd_sc_hd__dfrtp_1
XF3 ckr q2 rstb vss vss vddd vddd q3 sky130_fd_sc_hd__dfrtp_1
XF4 ckr q3 rstb vss vss vddd vddd q4 sky130_fd_sc_hd__dfrtp_1
XF5 ckr q4 rstb vss vss vddd vddd q5 sky130_fd_sc_hd__dfrtp_1
XF6 ckr q5 rstb vss vss vddd vddd q6 sky130_fd_sc_hd__dfrtp_1
XF7 ckr q6 rstb vss vss vddd vddd q7 sky130_fd_sc_hd__dfrtp_1

* --- gating: pkn = NOT(Qk AND wb)
XG0 q0 wb vss vss vddd vddd p0n sky130_fd_sc_hd__nand2_1
XG1 q1 wb vss vss vddd vddd p1n sky130_fd_sc_hd__nand2_1
XG2 q2 wb vss vss vddd vddd p2n sky130_fd_sc_hd__nand2_1
XG3 q3 wb vss vss vddd vddd p3n sky130_fd_sc_hd__nand2_1
XG4 q4 wb vss vss vddd vddd p4n sky130_fd_sc_hd__nand2_1
XG5 q5 wb vss vss vddd vddd p5n sky130_fd_sc_hd__nand2_1
XG6 q6 wb vss vss vddd vddd p6n sky130_fd_sc_hd__nand2_1
XG7 q7 wb vss vss vddd vddd p7n sky130_fd_sc_hd__nand2_1

* --- phase-line drivers: load ~0.15 pF a line (2 input switches W~5, 6 read switches W~1..2, ~200 um wire).
*     NMOS W=2 L=0.15 (~1 mA at full drive) and PMOS W=5 L=0.18 (about equal drive): 10-90% edges
*     ~0.45 ns at tt, under 1 ns at ss_cold. PMOS at L=0.18, not 0.15: the off PMOS holds the line low in
*     power-down, and pfet_01v8 at L=0.15 leaks ~150 nA for W=4.5 at ff_hot (0.5 nA at L=0.18);
*     see doc/notes/phasegen-driver-leakage.md.
XPP0 p0 p0n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN0 p0 p0n vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP1 p1 p1n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN1 p1 p1n vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP2 p2 p2n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN2 p2 p2n vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP3 p3 p3n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN3 p3 p3n vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP4 p4 p4n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN4 p4 p4n vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP5 p5 p5n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN5 p5 p5n vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP6 p6 p6n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN6 p6 p6n vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP7 p7 p7n vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN7 p7 p7n vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- gap driver: 3 tap-reset switches and wire, ~0.05 pF: a third of a phase driver (PMOS L=0.18: leakage).
XGP gap gn vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGN gap gn vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* --- eq = NOT phase_en: 8 equaliser gates (LVT NMOS W=2 L=0.15, ~5 fF each) and wire, ~0.05 pF (PMOS L=0.18).
XEP eq phase_en vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEN eq phase_en vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends navpf_phasegen

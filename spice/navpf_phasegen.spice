.subckt navpf_phasegen gclk phase_en p0 p1 p2 p3 p4 p5 p6 p7 gap eq vddd vss

* CLOCK INPUT
* t0 drives the gate of every delay stage, the window and the gap: ten inputs.
XBI gclk vss vss vddd vddd t0 sky130_fd_sc_hd__buf_2

* DELAY LINE
* Each stage is a delay cell and an AND with t0, so the whole line drops one gate after gclk falls instead of
* cascading down seven cells; only the rising taps t1..t7 carry timing. clkdlybuf4s50_1 scales with the phase
* path's gates at every corner (dlygate4sd3_1 does not).
XD1 t0 vss vss vddd vddd d1 sky130_fd_sc_hd__clkdlybuf4s50_1
XA1 d1 t0 vss vss vddd vddd t1 sky130_fd_sc_hd__and2_1
XD2 t1 vss vss vddd vddd d2 sky130_fd_sc_hd__clkdlybuf4s50_1
XA2 d2 t0 vss vss vddd vddd t2 sky130_fd_sc_hd__and2_1
XD3 t2 vss vss vddd vddd d3 sky130_fd_sc_hd__clkdlybuf4s50_1
XA3 d3 t0 vss vss vddd vddd t3 sky130_fd_sc_hd__and2_1
XD4 t3 vss vss vddd vddd d4 sky130_fd_sc_hd__clkdlybuf4s50_1
XA4 d4 t0 vss vss vddd vddd t4 sky130_fd_sc_hd__and2_1
XD5 t4 vss vss vddd vddd d5 sky130_fd_sc_hd__clkdlybuf4s50_1
XA5 d5 t0 vss vss vddd vddd t5 sky130_fd_sc_hd__and2_1
XD6 t5 vss vss vddd vddd d6 sky130_fd_sc_hd__clkdlybuf4s50_1
XA6 d6 t0 vss vss vddd vddd t6 sky130_fd_sc_hd__and2_1
XD7 t6 vss vss vddd vddd d7 sky130_fd_sc_hd__clkdlybuf4s50_1
XA7 d7 t0 vss vss vddd vddd t7 sky130_fd_sc_hd__and2_1

* WINDOW AND GAP
* Window wb = NOT(t0 AND NOT t7), seven stages. The gap runs from t3 to t5: the phase path has one gate more
* than the gap path, so the gap sits three stages after the window opens and two before it closes.
* The gap NAND takes t0 as well, because t3 and t5 now fall together and would race into a glitch.
XI7 t7 vss vss vddd vddd t7n sky130_fd_sc_hd__inv_1
XNW t0 t7n vss vss vddd vddd wb sky130_fd_sc_hd__nand2_2
XI5 t5 vss vss vddd vddd t5n sky130_fd_sc_hd__inv_1
XNG t3 t5n t0 vss vss vddd vddd gn sky130_fd_sc_hd__nand3_1

* RING CLOCK
* Taken from t1, so the window is open before any Q moves and Q has settled well before it closes.
XBC t1 vss vss vddd vddd ckr sky130_fd_sc_hd__clkbuf_4

* PHASE ENABLE
* Asynchronous clear, released on the falling ring clock, half a period from the ring's own edges.
XSY ckr phase_en phase_en vss vss vddd vddd ens sky130_fd_sc_hd__dfrtn_1
XBR ens vss vss vddd vddd rstb sky130_fd_sc_hd__buf_2

* RING
* D0 = NOR(Q0..Q6), so any state returns to one-hot within eight edges.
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

* GATING
XG0 q0 wb vss vss vddd vddd p0n sky130_fd_sc_hd__nand2_1
XG1 q1 wb vss vss vddd vddd p1n sky130_fd_sc_hd__nand2_1
XG2 q2 wb vss vss vddd vddd p2n sky130_fd_sc_hd__nand2_1
XG3 q3 wb vss vss vddd vddd p3n sky130_fd_sc_hd__nand2_1
XG4 q4 wb vss vss vddd vddd p4n sky130_fd_sc_hd__nand2_1
XG5 q5 wb vss vss vddd vddd p5n sky130_fd_sc_hd__nand2_1
XG6 q6 wb vss vss vddd vddd p6n sky130_fd_sc_hd__nand2_1
XG7 q7 wb vss vss vddd vddd p7n sky130_fd_sc_hd__nand2_1

* PHASE-LINE DRIVERS
* A line carries about 0.15 pF (2 input switches, 6 read switches, 200 um of wire). NMOS W=2 gives about 1 mA,
* PMOS W=5 about the same, for 10-90% edges near 0.5 ns at tt and under 1 ns at ss_cold.
* The PMOS is at L=0.18 because it holds the line low in power-down: at L=0.15 it leaks about 150 nA at ff_hot.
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

* GAP DRIVER
* 3 tap resets and wire, about 0.05 pF: a third of a phase driver
XGP gap gn vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGN gap gn vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* EQUALISER DRIVER
* eq = NOT phase_en into 8 equaliser gates and wire, about 0.05 pF
XEP eq phase_en vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEN eq phase_en vss  vss  sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends navpf_phasegen

.subckt navpf_phasegen gclk phase_en p0 p1 p2 p3 p4 p5 p6 p7 gap eq vddd vss

* CLOCK INPUT
XI0P gb gclk vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0N gb gclk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XI1P t0 gb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N t0 gb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* DELAY STAGES
* Only the rising taps carry timing. A 4 um NMOS discharges each stage's node slowly when the tap before rises, and
* the inverter after it sharpens the edge (4.6 um in the first stage, which leaves the gap 0.7 ns after the falling
* line at ff_hot); the short PMOS clears the stage in one fast gate when gclk falls. A long device scales less
* across corners than the gates (0.91, 1.13 and 1.56 ns a stage at ff_hot, tt and ss_cold).
* t1 clocks the ring and opens the gap, t2 closes the gap, t3 closes the window.
XD1P s1 t0 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N s1 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a 0.42 x 1 um gate loads each stage's node; the stage delays above were found with it
XD1C vss s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sharpening inverter P 0.84, N 0.42: fast edges into the next stage's gates and the NANDs
XS1P t1 s1 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1N t1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P s2 t1 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N s2 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2C vss s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P t2 s2 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2N t2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P s3 t2 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3N s3 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3C vss s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3P t3 s3 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3N t3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WINDOW
* wb = NAND(t0, NOT t3) is low from gclk's rise until t3, and holds every line low; it drives eight line gates.
XT3P t3n t3 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3N t3n t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWPA wb t0 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWPB wb t3n vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWNA wb t0 wm vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XWNB wm t3n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* GAP
* gn = NAND(t1, NOT t2). The taps fall in order (t1 before t2), so the gap cannot glitch when gclk falls.
XT2P t2n t2 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N t2n t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPA gn t1 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGPB gn t2n vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGNA gn t1 gm vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XGNB gm t2n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* RING CLOCK
* ckrb and ckr drive the pass gates of nine flops, about 25 fF each. Fast edges keep short the time in which a
* master and its slave both conduct.
XCBP ckrb t1 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBN ckrb t1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCKP ckr ckrb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKN ckr ckrb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* PHASE ENABLE
* Cleared at once by phase_en low (master by eq, slave by phase_en), released on the falling ring clock, half a
* period from the ring's own edges.
XSY phase_en ens ckrb ckr eq phase_en vddd vss navpf_phasegen_flop
XEBP ensb ens vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEBN ensb ens vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RING INPUT
* d0 = NOR(q0..q6) AND ens: any state returns to one-hot within eight edges, and the ring fills with zeros while
* ens is low, so no master fights its clear.
XNA1 na1 q0 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 na2 q1 na1 vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA3 na3 q2 na2 vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA4 na q3 na3 vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA5 na q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA6 na q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA7 na q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA8 na q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1 nb1 q4 vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB2 nb2 q5 nb1 vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB3 nb q6 nb2 vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB4 nb q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB5 nb q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB6 nb q6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1 d0n na vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2 d0n nb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP3 d0n ens vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1 d0n na dm1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDN2 dm1 nb dm2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDN3 dm2 ens vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDIP d0 d0n vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDIN d0 d0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RING
XF0 d0 q0 ckr ckrb ensb ens vddd vss navpf_phasegen_flop
XF1 q0 q1 ckr ckrb ensb ens vddd vss navpf_phasegen_flop
XF2 q1 q2 ckr ckrb ensb ens vddd vss navpf_phasegen_flop
XF3 q2 q3 ckr ckrb ensb ens vddd vss navpf_phasegen_flop
XF4 q3 q4 ckr ckrb ensb ens vddd vss navpf_phasegen_flop
XF5 q4 q5 ckr ckrb ensb ens vddd vss navpf_phasegen_flop
XF6 q5 q6 ckr ckrb ensb ens vddd vss navpf_phasegen_flop
XF7 q6 q7 ckr ckrb ensb ens vddd vss navpf_phasegen_flop

* LINE GATES
XG0 q0 wb p0n vddd vss navpf_phasegen_nand
XG1 q1 wb p1n vddd vss navpf_phasegen_nand
XG2 q2 wb p2n vddd vss navpf_phasegen_nand
XG3 q3 wb p3n vddd vss navpf_phasegen_nand
XG4 q4 wb p4n vddd vss navpf_phasegen_nand
XG5 q5 wb p5n vddd vss navpf_phasegen_nand
XG6 q6 wb p6n vddd vss navpf_phasegen_nand
XG7 q7 wb p7n vddd vss navpf_phasegen_nand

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
XGN gap gn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* EQUALISER DRIVER
* eq = NOT phase_en into 8 equaliser gates and wire, about 0.05 pF
XEP eq phase_en vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEN eq phase_en vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends navpf_phasegen

* RING FLOP
* Static master-slave flop, q = d after ck rises (the master passes while ck is low). Each latch holds through a
* feedback pass gate that opens only while its input pass gate is shut, so no write fights a keeper. clr high
* empties the master and clrb low the slave, so q is low at once whichever latch is open.
.subckt navpf_phasegen_flop d q ck ckb clr clrb vddd vss
XMTN d ckb xm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP d ck xm vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP ym xm vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN ym xm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the feedback PMOS is long, so the clear's NMOS wins against it at every corner; not 0.5 um, whose hvt model
* leaks 18 nA at ss_cold
XMFP fm ym vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN fm ym vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN fm ck xm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP fm ckb xm vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCN xm clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the slave's pass gates are 0.35 um long: they slow only the path through the slave, so no D changes before the
* next master has shut
XSTN ym ck xs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTP ym ckb xs vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q drives the next master, its line gate, the ring's NOR and its own feedback: the kit's inv_1 sizes
XSIP q xs vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN q xs vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* the feedback NMOS is long, so the clear's PMOS wins against it at every corner
XSFP fs q vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFN fs q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSGN fs ckb xs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSGP fs ck xs vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 1 um so that the hvt clear beats the 0.5 um feedback NMOS at ss_cold
XSCP xs clrb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends navpf_phasegen_flop

* LINE GATE
* NAND2 as the kit's nand2_1 (N 0.65, P 1.0) into a phase driver's gates
.subckt navpf_phasegen_nand a b y vddd vss
XPA y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB y b vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA y a m vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNB m b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends navpf_phasegen_nand

.subckt navpf_bias iref bias_en pd vbp vbn vcm vbp_gm vbn_gm vdda vss
* Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

* POWER-DOWN CONTROL
* pd = NOT bias_en at vdda; L=0.5 against leakage with 1.98 V across the off NMOS at ff_hot
XMPI pd bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI pd bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE LINES (summing amplifier, CMFB, cascodes, core start-up)
* iref diode: 4 contract NMOS (W=1 L=2, 2.5 uA each) as separate copies, so a line device gets 2.5 uA by matching
XMD1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* isolation to vbn, gates only: about 8 kOhm, 11 ns with the line
XRN iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=7
* 10 uA mirror into the PMOS diode
XMM1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM2 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM3 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM4 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbp diode: 4 contract PMOS (W=2 L=2, 2.5 uA each)
XMP1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONSTANT-GM CORE (Gm units and trim cells)
* Both core devices are copies of the Gm pair device (LVT W=4 L=0.35, bulk at vdda) at the pair's current, so the
* pair's gm follows 1/Rb. In the pair the degeneration acts as n Rs, so the unit's gm is
* 1/(2/gm + n Rs) = 1/(2 c Rb + n Rs), with gm = 1/(c Rb) from the core (c set by K and the inversion level, between
* the weak-inversion n/ln K and the strong-inversion 1/(2 (1 - 1/sqrt K))): the gain goes as Rf/(2 c Rb + n Rs).
XMCA cg cg ctop vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 16 copies: with Rb it balances the gain's change at ss_cold against ff_hot (a lower current density pulls
* ss_cold down, a higher one ff_hot, doc/notes/gain-budget.md); 4.35 uA at tt, 2.95 ss_cold, 6.25 ff_hot
XMCB vbn_gm cg cs vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rb: the degeneration's high_po at its width, about 40.8 kOhm at tt
XRB ctop cs vss sky130_fd_pr__res_high_po w=0.35 l=40
* Supply switch of both core branches, open in power-down: with Vsg = 0 the 16 LVT copies leaked 2.5 uA at ff_hot.
* Both branches hang on it, so its drop (about 10 mV) is common to XMCA and Rb and leaves the core's balance alone.
XMCE ctop pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS mirror: contract devices; the diode is the sink line vbn_gm itself, so sinks and tails carry one current
XMCN vbn_gm vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCM cg vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TAIL LINE
* a contract PMOS diode fed by copies of the sink device
* m=2 on both, so the line keeps its voltage at twice the current: with one copy the line slewed down through its
* 130 tail gates from bias_en for 1.75 us at ss_cold (bias block deck), with two it settles in 1.07 us
XMCT vbp_gm vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMCP cp vbp_gm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* pair copies with the gate at vcm put the diode's drain near the tails' (vdda - sa) rather than at its own gate
XMCL vbp_gm vcm cp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* TAIL SERVO
* XMCT works at vds = vbp_gm (0.20 to 0.63 V over the corners) while the sinks sit at the summing nodes, so without
* the servo the tails carried up to 7% less than the sinks. A half unit (tail, pair copy with its tap at vcm, sink)
* compares the two currents at rx, and the amplifier adds its output current to the diode's until rx is near vcm.
XMRP rs vbp_gm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRL rx vcm rs vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRN rx vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rx pole and a zero: 0.3 pF and 100 kOhm give a loop of 18 to 28 dB crossing at 1.8 to 2.9 MHz with 68 to 76 deg
* against the line's own pole (XMCP on the 132 tail gates). A larger capacitor alone (0.45 pF, no resistor) gave
* 54 deg, and rx, pulled to vss while the line slews, then took 1.63 us to return at ss_cold.
XRZ rx rz vss sky130_fd_pr__res_high_po w=0.35 l=98
XCX rz vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* amplifier tail: two contract PMOS in series on the tail line, about a fifth of the line's current, which bounds
* the correction and the overshoot while the line starts
XMVT vt1 vbp_gm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVU vt vbp_gm vt1 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LVT pair; the output current into vbp_gm rises with rx
XMVA va rx vt vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVB vo vcm vt vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror W=4 L=1: its output sits at vbp_gm, 0.20 V at ss_cold_rclow, where a contract device is in triode
XMVD va va vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVM vo va vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Output switch, open in power-down. Without it, vcm clamped low let XMVB conduct backwards from the clamped line
* into the amplifier, which held vbp_gm at 1.35 V with 7.5 uA from vdda (scratch bias deck, ss_cold).
XMVS vbp_gm bias_en vo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CORE START-UP
* The core also rests at zero current. While its current is below that of the L=8 pull-up (about 0.6 uA from vbp),
* start stays high and XMS3 draws the core's gate down; once the core runs, XMS2 holds start near vss.
XMS1 start vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 start vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak (W=0.42 L=2), so the kick ends on its own once vbn_gm rises
XMS3 cg start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS (on with bias_en low)
* L=0.5 for low leakage when off; the iref clamp sinks the bench's 10 uA with tens of mV across it
XMCLP vbp bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLI iref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLN vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the core's gate goes low, not to vdda: at vdda the LVT diode leaked 0.2 uA from it at ff_hot
XMCLG cg pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLT vbp_gm bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLS vbn_gm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLU start pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMMON-MODE REFERENCE
* vcm = vdda R2/(R1 + R2) + Ip (R1 || R2): 0.386 V from the divider (tracks vdda) and 0.222 V from one contract
* PMOS into the resistors (tracks R); the two move against each other over the corners
XMV vcm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* divider switch: about 4 kOhm (1% of R1) when on, no vdda current in power-down
XMSW vtop pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R1: 11 unit segments of about 37.6 kOhm, vtop to vcm
XR1_1  vtop  r1_1  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR1_2  r1_1  r1_2  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR1_3  r1_2  r1_3  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR1_4  r1_3  r1_4  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR1_5  r1_4  r1_5  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR1_6  r1_5  r1_6  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR1_7  r1_6  r1_7  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR1_8  r1_7  r1_8  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR1_9  r1_8  r1_9  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR1_10 r1_9  r1_10 vss sky130_fd_pr__res_high_po w=0.35 l=40
XR1_11 r1_10 vcm   vss sky130_fd_pr__res_high_po w=0.35 l=40
* R2: 3 unit segments, vcm to vss
XR2_1  vcm   r2_1  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR2_2  r2_1  r2_2  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR2_3  r2_2  vss   vss sky130_fd_pr__res_high_po w=0.35 l=40
* vcm held at vss in power-down
XMCV vcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 pF MIM against coupling from the CMFB gates: 45 ns with the 89 kOhm source
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* WIRE LOAD (estimates until the block is drawn)
* vbp and vbn run about 0.3 mm to the summing amplifier, met2 at about 0.2 fF/um
CWP vbp vss 60f
CWN vbn vss 60f
.ends navpf_bias

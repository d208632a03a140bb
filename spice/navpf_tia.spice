.subckt navpf_tia_core iop ion ap an snp snn vcm vbp vbn cmfb_en pd vdda vss
* Parallel copies of one device are one instance with m = mult = copies, not fingers: the kit scales its corner
* shift of Vth with the whole instance's width (doc/notes/sim-cost-fingers.md).
* input tail: 16 contract PMOS (m=16) = 40 uA
xmt ts vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: LVT W=20 L=0.35, 20 uA each, near weak inversion
xm1 f1 iop ts vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 f2 ion ts vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* fold sinks, 30 uA a side: 2 contract NMOS from vbn (5 uA, m=2) plus 10 on the CMFB gate vcmfb (25 uA, m=10
* nominal), W=0.5 L=1 like the CMFB diode: same W/L as a contract device at a quarter of the gate area,
* which keeps the vcmfb pole well above the common-mode unity-gain frequency. The fixed part stays below the 10 uA branch current, so with the input pair cut
* off (outputs and summing nodes high at start-up) the first-stage outputs still rise and the output
* stages pull the outputs down: no second operating point.
xmf1 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk1 f1 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf2 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2 f2 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NMOS cascodes: W=4 L=0.5 at 10 uA, gate vcn; first-stage outputs x1 (fold of M1), x2 (fold of M2)
xmcn1 x1 vcn f1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn2 x2 vcn f2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* first-stage branch sources: 4 contract PMOS a side (m=4) = 10 uA
xmb1 q1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 q2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS cascodes: W=8 L=0.5 at 10 uA, gate vcp
xmcp1 x1 vcp q1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcp2 x2 vcp q2 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode biases from the contract lines: vcn = Vgs of a long NMOS diode at 2.5 uA (fold about 0.38 V);
* vcp = vdda - Vsg of a long PMOS diode at 2.5 uA (branch source keeps about 0.45 V)
xmgn1 vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgn2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgp1 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgp2 vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Two stages: a single-stage OTA leaves a summing-node error of I/gm1 (2.6 kOhm at 30 uA against Rf). Each stage
* inverts, so outn's output stage is driven from the fold of M2 and outp's from the fold of M1.
* output stages: common-source NMOS (W=20 L=0.3) on a load of 40 contract PMOS (m=40, 100 uA); outp from x1, outn
* from x2. The tap reset's current steps swing each output device's current with the step's level: at 50 uA it
* ran from 19 to 81 uA and the settling error made the carrier's own 3rd and 5th harmonics (-54 and -53 dBc); at
* 100 uA it stays within 67 to 125 uA (doc/notes/carrier-harmonics.md).
xmo1 ap x1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo2 an x2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xml1 ap vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 an vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller compensation with a nulling resistor. The zero 1/(Cc (Rz - 1/gm2)) was placed near the output pole gm2/CL
* (about 60 MHz at tt with the 50 uA stage: gm2 about 0.85 mS, 2 pF and the output's own capacitance). The 100 uA
* stage raises gm2 and that pole, and left more phase margin at every corner (106 deg at tt, stab bench). Low poly R and MIM C raise the zero by a
* quarter and the crossover with 1/Cc: with 2 kOhm and 0.8 pF the differential loop kept only 46 to 50 deg at
* ss_cold_rclow (doc/notes/tia-crossed-compensation.md).
* Rz: high_po w=1.41 l=18.75, about 4.6 kOhm (3.9 to 5.2 over the poly corners)
xrz1 x1 z1 vss sky130_fd_pr__res_high_po w=1.41 l=18.75
* Cc: MIM 18 x 25 um, about 0.91 pF (0.81 to 1.03 over the MIM corners)
xcc1 z1 ap sky130_fd_pr__cap_mim_m3_1 w=18 l=25
xrz2 x2 z2 vss sky130_fd_pr__res_high_po w=1.41 l=18.75
xcc2 z2 an sky130_fd_pr__cap_mim_m3_1 w=18 l=25
* CMFB: two LVT PMOS pairs (W=2 L=0.35, 5 uA tail each: 2 contract PMOS, m=2) compare snp and snn with vcm;
* the output-side drains feed the NMOS diode vcmfb (2 devices W=0.5 L=1, m=2, 5 uA nominal): a rising
* output common mode lowers the sink current, the folds rise, the output stages pull the outputs down
xmcta tca vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmctb tcb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca1 vcmfb snp tca vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmca2 vcmr vcm tca vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb1 vcmfb snn tcb vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb2 vcmr vcm tcb vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the vcm-side drains see the same diode (a replica, not used further), so both halves of each pair
* work at the same drain voltage: with vcm-side drains at vss, DIBL of the short pair left the output
* common mode 70 mV low
xmr vcmr vcmr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* control: pdb = NOT pd, enb = NOT cmfb_en (static, L=0.5 against leakage)
xipp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiep enb cmfb_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xien enb cmfb_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds: CMFB gate to vss while cmfb_en is low or pd high; in pd cascode gates, output-stage gates and
* outputs to their off rails
xhc1 vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhc2 vcmfb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp vcp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhx1 x1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhx2 x2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhop ap pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhon an pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends navpf_tia_core

* FEEDBACK
.subckt navpf_tia_fb iop ion outp outn vss
* Rf about 2.63 kOhm high_po a side (w=1.41, about 254 Ohm/um at tt); l=10.34 centres the passband gain at tt
* with the Gm units on the constant-gm core (doc/notes/gain-budget.md)
xrfn outn iop vss sky130_fd_pr__res_high_po w=1.41 l=10.34
xrfp outp ion vss sky130_fd_pr__res_high_po w=1.41 l=10.34
* Cf: MIM 22 x 22 um, about 1 pF across each Rf (a pole near 60 MHz, -0.02 dB at 2 MHz). It carries the tap
* reset's fast current steps, so the summing nodes swing half as far (21 instead of 42 mV a side).
xcfn outn iop sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcfp outp ion sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends navpf_tia_fb

.subckt navpf_tia iop ion outp outn vcm vbp vbn cmfb_en pd vdda vss
xcore iop ion outp outn outp outn vcm vbp vbn cmfb_en pd vdda vss navpf_tia_core
xfb iop ion outp outn vss navpf_tia_fb
.ends navpf_tia

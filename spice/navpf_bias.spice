* navpf_bias: NAVPF bias block.
* The 10 uA reference from outside flows into iref and sets vbn on an NMOS diode of contract devices;
* an NMOS mirror pulls 10 uA from a PMOS diode of contract devices to set vbp. Contract (architecture,
* bias lines): one nfet_01v8 W=1 L=2 at vss on vbn sinks 2.5 uA; one pfet_01v8 W=2 L=2 at vdda on vbp
* sources 2.5 uA. vcm = 0.6 V for the summing amplifier's CMFB (gate loads only).
* pd = NOT bias_en at vdda level. With bias_en low: vbp clamped to vdda, vbn (and iref) to vss, vcm to vss;
* the bench's 10 uA goes into the iref clamp, nothing else flows from vdda (leakage only).
* Junctions: 0.29 um diffusion extension, ad=as=0.29*W, pd=ps=2*(W+0.29).
*
* vcm = vdda*R2/(R1+R2) + Ip*(R1||R2) with Ip = 2.5 uA from one contract PMOS:
*   R2 = 3 units, R1 = 11 units of one high_po segment (~37.6 kOhm): 0.386 V from the divider (tracks
*   vdda, -10% at ss_cold, +10% at ff_hot) + 0.222 V from Ip*R (tracks R: +9.7% at ss_cold (high R, -40 C),
*   -12% at ff_hot (low R, 85 C; tc1 of the poly body is +0.51e-3/K)). The two terms move against each
*   other: estimate 0.59 V at ss_cold, 0.62 V at ff_hot (simulated figures in the block deck).
*
* Ports fixed by the architecture: iref bias_en pd vbp vbn vcm vdda vss
.subckt navpf_bias iref bias_en pd vbp vbn vcm vdda vss

* --- pd = NOT bias_en: static inverter at vdda; L=0.5 to cut off-state leakage in power-down (pd high:
*     the NMOS is off with 1.98 V across it at ff_hot). Drives clamp gates here and the TIA's pd: small load.
XMPI pd bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI pd bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- NMOS diode for iref: 4 separate contract devices (W=1 L=2, 2.5 uA each), drain = gate = iref.
*     Separate instances, as the consumers' devices, so the ratio holds by matching, not by m.
XMD1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- iref -> vbn: high_po isolation resistor (~8 kOhm); no DC current (gates only), so vbn = V(iref).
*     With the vbn line (~1.4 pF) it forms a ~11 ns low-pass between the pin and the line's consumers.
XRN iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=7

* --- NMOS mirror: 4 contract devices on the diode's gate pull 10 uA from the PMOS diode.
XMM1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM2 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM3 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM4 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- PMOS diode: 4 contract devices (W=2 L=2, 2.5 uA each), drain = gate = vbp.
XMP1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- Power-down clamps (on when bias_en low). L=0.5 for low leakage when off; W so that the iref clamp
*     sinks the bench's 10 uA with tens of mV across it (iref pin stays near vss, not at a rail limit).
XMCP vbp bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCI iref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- vcm: one contract PMOS (2.5 uA) into R1||R2, R1 to vdda through a switch (see header).
XMV vcm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* divider switch: on when enabled; W=2 L=0.5 gives ~4 kOhm, 1% of R1; off in power-down (no vdda current)
XMSW vtop pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R1: 11 unit segments (w=0.35 l=40, ~37.6 kOhm each with heads), vtop -> vcm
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
* R2: 3 unit segments, vcm -> vss
XR2_1  vcm   r2_1  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR2_2  r2_1  r2_2  vss sky130_fd_pr__res_high_po w=0.35 l=40
XR2_3  r2_2  vss   vss sky130_fd_pr__res_high_po w=0.35 l=40
* vcm clamp to vss in power-down (R2 alone would also hold it; the clamp makes it firm)
XMCV vcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vcm decoupling: 0.5 pF MIM (15 x 15 um) against coupling from the CMFB pair's gates; tau ~ 45 ns with
* the ~89 kOhm source resistance
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* --- Estimated wire load (plain capacitors, estimates; removed once the block is drawn): vbp and vbn each
*     run ~1 mm across the 43 Gm units and to the TIA, met2 at ~0.2 fF/um with fringe -> 0.2 pF each.
CWP vbp vss 0.2p
CWN vbn vss 0.2p
.ends navpf_bias

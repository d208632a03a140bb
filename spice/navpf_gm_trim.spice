* navpf_gm_trim: 0.75-unit trim transconductor of NAVPF with a 6-bit offset-binary current splitter.
* Net added gm = 0.75 gm_u (code - 32)/32, code = c5..c0 (c0 LSB); code 32 adds nothing.
* The pair is the unit's at the same current density (W=3 against 4). Its tails and sinks are strings
* of contract devices in series (3 strings of 4 = one device's W/L x 3/4), which the kit's model makes
* 0.68 of a unit's current (L=8 against L=2), so the degeneration (3 x w=0.35 l=34.2, about 105 kOhm) is
* set for 0.75 gm_u at tt rather than scaled (doc/notes, gm-trim-tail-ratio).
* Each pair drain feeds 64 unit shares of a PMOS splitter: bit b steers 2^b shares straight (gate low)
* or crossed (gate low on the other device); one more share always goes crossed. Straight means as in
* the unit (vin-side device to iop, vip-side device to ion). Straight share = code/64, crossed =
* (64-code)/64, so gm = 0.75 gm_u (2 code/64 - 1). Every share always reaches iop or ion: the output
* common-mode current is the same at every code.
* Splitter shares: pfet_01v8 W=0.42 L=0.2, gates at vss (on) or vdda (off): no cascode bias is needed.
* At 29 nA a share their Vsg puts the pair drain at about 0.80 / 0.95 / 0.68 V (tt / ss_cold / ff_hot;
* estimated between operating points of single shares at L=0.15 and L=0.25), between the summing node
* (0.6 V) and the pair source (about 1.0 / 1.16 / 0.87 V). All shares of a side share source and gate level and their drains sit at the
* two summing nodes, which the TIA holds equal, so the division follows the width ratio in any region
* (current division by matched MOS devices); at ff_hot the share's Vsd is only about 0.08 V (estimate),
* so a difference between iop and ion moves the split there more than at tt.
* Not yet looked at: mismatch of the weak-inversion shares (a step's error grows with the bit's weight).
* Parallel copies of one device (same nodes, W, L) are one instance with the ngspice multiplier m = copies
* (and mult = copies, the kit's mismatch area): k identical devices evaluated once, current x k. Fingers
* (w = k W, nf = k) are not equivalent with this kit: its corner shift of Vth scales with 1/w of the
* whole instance, so a merged splitter bit differs from its shares by -21% / +41% (ff_hot / ss_cold)
* while matching at tt (doc/notes, sim-cost-fingers). Series strings are merged per position (m = 3).
* Diffusion geometry per device: ad=as=0.29*W, pd=ps=2*(W+0.29) (um).
.subckt navpf_gm_trim vip vin iop ion c0 c1 c2 c3 c4 c5 vbp vbn vdda vss
* tails: from contract devices only, three strings of four W=2 L=2 devices in series a side (a string
* acts as one W=2 L=8 device, common gate and bulk): 3/4 of one device's W/L, 0.68 of its current.
* The three strings of a side are identical, so their middle nodes sit at the same voltages: one
* string of four positions, each m=3 (three parallel devices)
xmta0 ta1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta1 ta2 vbp ta1 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta2 ta3 vbp ta2 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta3 sa vbp ta3 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb0 tb1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb1 tb2 vbp tb1 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb2 tb3 vbp tb2 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb3 sb vbp tb3 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: LVT W=3 L=0.35 (0.75 of the unit's W=4)
xm1 da vip sa vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 db vin sb vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* degeneration: 3 segments w=0.35 l=34.2 (about 35 kOhm each), for 0.75 gm_u at tt
xrs1 sa rs1 vss sky130_fd_pr__res_high_po w=0.35 l=34.2
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=34.2
xrs3 rs2 sb vss sky130_fd_pr__res_high_po w=0.35 l=34.2
* sinks: three strings of four contract NMOS (W=1 L=2) in series a summing node, as the tails
* (one string of four positions, each m=3)
xmsp0 kp1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp1 kp2 vbn kp1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp2 kp3 vbn kp2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp3 iop vbn kp3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn0 kn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn1 kn2 vbn kn1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn2 kn3 vbn kn2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn3 ion vbn kn3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* code drivers (static CMOS from vdda; logic is 0/vddd and vddd = vdda at every corner):
* gsN = NOT cN drives the straight shares of bit N (on when cN = 1), gxN = NOT gsN the crossed ones
xis0p gs0 c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis0n gs0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix0p gx0 gs0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix0n gx0 gs0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1p gs1 c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1n gs1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix1p gx1 gs1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix1n gx1 gs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis2p gs2 c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis2n gs2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix2p gx2 gs2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix2n gx2 gs2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis3p gs3 c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis3n gs3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix3p gx3 gs3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix3n gx3 gs3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis4p gs4 c4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis4n gs4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix4p gx4 gs4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix4n gx4 gs4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis5p gs5 c5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis5n gs5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix5p gx5 gs5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xix5n gx5 gs5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* splitter shares: each share is a W=0.42 L=0.2 device (narrow devices differ from wide ones, so a
* bit of weight 2^N is 2^N unit devices, never one wide device, nor one device of 2^N fingers): one
* instance per bit and direction with m = 2^N; vin-side drain db: straight to iop, crossed to ion
xsbs0 iop gs0 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbx0 ion gx0 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbs1 iop gs1 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbx1 ion gx1 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbs2 iop gs2 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbx2 ion gx2 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbs3 iop gs3 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbx3 ion gx3 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbs4 iop gs4 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbx4 ion gx4 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbs5 iop gs5 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbx5 ion gx5 db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the 64th share, always crossed
xsbf ion vss db vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vip-side drain da: straight to ion, crossed to iop
xsas0 ion gs0 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsax0 iop gx0 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsas1 ion gs1 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsax1 iop gx1 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsas2 ion gs2 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsax2 iop gx2 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsas3 ion gs3 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsax3 iop gx3 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsas4 ion gs4 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsax4 iop gx4 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsas5 ion gs5 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsax5 iop gx5 da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the 64th share, always crossed
xsaf iop vss da vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends navpf_gm_trim

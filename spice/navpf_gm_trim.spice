.subckt navpf_gm_trim vip vin iop ion c0 c1 c2 c3 c4 c5 vbp_gm vbn_gm vdda vss
* Added gm = 0.75 gm_u (2 code/64 - 1), code c5..c0; code 32 adds nothing. Parallel copies of one device are one
* instance with m = mult = copies, never fingers: the kit scales its corner shift of Vth with the instance's whole
* width (doc/notes/sim-cost-fingers.md).

* TAILS
* three strings of four contract PMOS a side from the core's line, one string of four positions with m=3: 3/4 of a
* device's W/L, which the kit's model makes 0.68 of its current (doc/notes/gm-trim-tail-ratio.md)
xmta0 ta1 vbp_gm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta1 ta2 vbp_gm ta1 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta2 ta3 vbp_gm ta2 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta3 sa vbp_gm ta3 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb0 tb1 vbp_gm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb1 tb2 vbp_gm tb1 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb2 tb3 vbp_gm tb2 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb3 sb vbp_gm tb3 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PAIR
* LVT W=3 L=0.35, 0.75 of the unit's W=4
xm1 da vip sa vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 db vin sb vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* degeneration: 3 x w=0.35 l=34.2 (about 105 kOhm), set for 0.75 gm_u at tt rather than scaled from the unit
xrs1 sa rs1 vss sky130_fd_pr__res_high_po w=0.35 l=34.2
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=34.2
xrs3 rs2 sb vss sky130_fd_pr__res_high_po w=0.35 l=34.2
* SINKS
* as the tails: three strings of four contract NMOS a summing node from the core's own mirror
xmsp0 kp1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp1 kp2 vbn_gm kp1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp2 kp3 vbn_gm kp2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp3 iop vbn_gm kp3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn0 kn1 vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn1 kn2 vbn_gm kn1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn2 kn3 vbn_gm kn2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn3 ion vbn_gm kn3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CODE DRIVERS
* static CMOS from vdda (logic is 0/vddd, and vddd = vdda at every corner):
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
* SPLITTER
* Each pair drain feeds 64 shares: bit b steers 2^b shares straight or crossed, and one more share always goes
* crossed, so every share reaches iop or ion and the output common-mode current is the same at every code. The
* shares of a side share source and gate level and their drains sit on the summing nodes, which the TIA holds
* equal, so the split follows the share count in any region. Their Vsd is 0.24 / 0.37 / 0.13 V (tt / ss_cold /
* ff_hot, Gm block deck), so a difference between iop and ion moves the split most at ff_hot.
* each share is a W=0.42 L=0.2 device (narrow devices differ from wide ones, so a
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

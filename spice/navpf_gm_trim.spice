.subckt navpf_gm_trim vip vin iop ion c0 c1 c2 c3 c4 c5 vbp_gm vbn_gm vdda vss ldeg=39
* Added gm = g (2 code/64 - 1), code c5..c0, with g set by the degeneration length ldeg; code 32 adds nothing.
* Parallel copies of one device are one instance with m = mult = copies, never fingers: the kit scales its corner
* shift of Vth with the instance's whole width (doc/notes/sim-cost-fingers.md).

* TAILS
* three strings of four contract PMOS a side from the core's line, one string of four positions with m=3: 0.68 of
* a unit's current (3.0 uA at tt). At 1.36 of a unit the pair's and the shares' vdsat did not fit between the tap
* and the summing nodes at ff_hot.
xmta0 ta1 vbp_gm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta1 ta2 vbp_gm ta1 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta2 ta3 vbp_gm ta2 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta3 sa vbp_gm ta3 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb0 tb1 vbp_gm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb1 tb2 vbp_gm tb1 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb2 tb3 vbp_gm tb2 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb3 sb vbp_gm tb3 vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PAIR
* LVT W=6 L=0.75: the longer channel raises |Vth|, so sa stands 0.15 V higher than at L=0.35 (ff_hot_lv, where the
* pair would have -0.070 V), the room that the shares' raised gate level takes. W=6 keeps vdsat near 0.16 V at ff.
* L=1 leaves the tail 11 mV over vdsat at ss_cold_rclow (33 mV at L=0.75). The gate adds about 6 fF to each tap
* that carries a trim cell.
xm1 da vip sa vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 db vin sb vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
* degeneration: 3 x w=0.35 l=ldeg high_po; l=39 gives 0.79 gm_u at tt, +-4.6% of the centre tap and at least
* +-4.5% at ff_hot; navpf_gm passes l=61 to the outer tap: 0.56 gm_u, the same +-4.6% of its 12 units and so the
* same 0.15% step, which leaves room for mismatch under the 0.25%
xrs1 sa rs1 vss sky130_fd_pr__res_high_po w=0.35 l={ldeg}
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l={ldeg}
xrs3 rs2 sb vss sky130_fd_pr__res_high_po w=0.35 l={ldeg}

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

* LOW LEVEL
* vgl, the level of a conducting share's gate: a contract PMOS on the tail line into 51 kOhm of high_po, 0.16 V at
* ss_cold, 0.22 V at tt, 0.29 V at ff_hot. With its gate at vss and its drain at a summing node a share saturates
* only while |Vth| exceeds about 0.6 V plus its vdsat, which the LVT share lacks at ff and 85 C. vgl lifts da by its
* own value, most at the fast corners, where I R rises as the threshold falls. It is 0 V in power-down.
xmgl vgl vbp_gm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgl vgl vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* CODE DRIVERS
* static CMOS from vdda to vgl (logic is 0/vddd, and vddd = vdda at every corner); a share conducts with its gate
* at vgl.
* gsN = NOT cN drives the straight shares of bit N, gxN = NOT gsN the crossed ones (bits 0 to 3)
xigs0p gs0 c0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigs0n gs0 c0 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigx0p gx0 gs0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigx0n gx0 gs0 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigs1p gs1 c1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigs1n gs1 c1 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigx1p gx1 gs1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigx1n gx1 gs1 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigs2p gs2 c2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigs2n gs2 c2 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigx2p gx2 gs2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigx2n gx2 gs2 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigs3p gs3 c3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigs3n gs3 c3 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigx3p gx3 gs3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigx3n gx3 gs3 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* segments: c5 c4 count 0 to 3 segments of 16 shares, segment k straight once the count reaches k;
* gt1 = NOR(c5, c4), gt2 = NOT c5, gt3 = NAND(c5, c4) drive the straight shares, guK = NOT gtK the crossed ones
xnr1p nr1 c5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2p gt1 c4 nr1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr1n gt1 c5 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2n gt1 c4 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigu1p gu1 gt1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigu1n gu1 gt1 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigt2p gt2 c5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigt2n gt2 c5 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigu2p gu2 gt2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigu2n gu2 gt2 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna1p gt3 c5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna2p gt3 c4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna1n gt3 c5 na1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna2n na1 c4 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigu3p gu3 gt3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigu3n gu3 gt3 vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SPLITTER
* Each pair drain feeds 64 shares: bit b (0 to 3) steers 2^b shares and each segment 16, straight or crossed, and
* one more share always goes crossed, so every share reaches iop or ion and the output common-mode current is the
* same at every code. The shares of a side share source and gate level and their drains sit on the summing nodes,
* which the TIA holds equal, so the split follows the share count. A share's threshold mismatch moves its current
* by gm/I times dVth, and the top two bits are three equal segments, so a major carry swaps 16 shares against 15
* rather than 32 against 31 (doc/notes/gm-trim-mismatch.md).
* Each share is LVT W=0.84 L=4 at 47 nA (tt): gm/I 15 /V and a threshold sigma of 3.2 mV, so a share spreads by about
* 5%, as the W=0.42 share at twice the current did (10 /V, 4.5 mV). Twice the length lifts da by 60 mV, which the
* pair loses at ff_hot (margin 0.048 to -0.011 V) while the shares gain 16 mV. Half the length spreads a share 1.6
* times as far. Every drain loads a summing node, 254 shares a node. Groups are unit devices with m, never one wide
* device.
* vin-side drain db: straight to iop, crossed to ion
xsbs0 iop gs0 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbx0 ion gx0 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbs1 iop gs1 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbx1 ion gx1 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbs2 iop gs2 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbx2 ion gx2 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbs3 iop gs3 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbx3 ion gx3 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbst1 iop gt1 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbxt1 ion gu1 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbst2 iop gt2 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbxt2 ion gu2 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbst3 iop gt3 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbxt3 ion gu3 db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the 64th share, always crossed
xsbf ion vgl db vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* vip-side drain da: straight to ion, crossed to iop
xsas0 ion gs0 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsax0 iop gx0 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsas1 ion gs1 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsax1 iop gx1 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsas2 ion gs2 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsax2 iop gx2 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsas3 ion gs3 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsax3 iop gx3 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsast1 ion gt1 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaxt1 iop gu1 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsast2 ion gt2 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaxt2 iop gu2 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsast3 ion gt3 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaxt3 iop gu3 da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the 64th share, always crossed
xsaf iop vgl da vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends navpf_gm_trim

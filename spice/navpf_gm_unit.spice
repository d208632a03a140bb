* navpf_gm_unit: one source-degenerated LVT PMOS transconductor unit of NAVPF.
* gm_u about 5.6 uS differential: with V(vip)-V(vin) = +v the current pushed into iop rises by gm_u*v
* and the current into ion falls by gm_u*v. Inputs at 0.5 V common mode, outputs held at 0.6 V by the TIA.
* Per side: 2.5 uA from a vbp contract device, 2.5 uA returned by a vbn contract device, so no DC
* current leaves the unit at balance. gm_u = 1/(Rs + 2/gm): Rs = 3 x 32.9 kOhm = 99 kOhm high_po and
* 2/gm about 81 kOhm at tt (the block deck prints gm_unit_us = 5.55 at tt), so the resistor carries a bit
* over half of 1/gm_u: gm_u follows high_po (and with it the TIA's Rf) only in part. A wider pair would
* raise gm but load the tap nodes (budget about 0.1 pF of gates per tap node, R2).
* Headroom, from operating points of one pair device at 2.5 uA and 0.5 V gate (tt / ss_cold / ff_hot):
* source 0.99 / 1.18 / 0.83 V, so the tail keeps 0.81 / 0.44 / 1.15 V and the pair 0.39 / 0.58 / 0.23 V
* to its drain (0.6 V).
* Linear range (design figure, no large-signal run yet): +-100 mV differential moves +-0.56 uA of the
* 2.5 uA per side.
* Diffusion geometry: ad=as=0.29*W, pd=ps=2*(W+0.29) (um).
.subckt navpf_gm_unit vip vin iop ion vbp vbn vdda vss
* tails: contract PMOS (W=2 L=2 at 2.5 uA from vbp), one per side; Vsd >= 0.46 V at ss_cold
xmta sa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb sb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: LVT, W=4 L=0.35 for gm/Id about 14 at 2.5 uA while the gate stays near 3.3 fF (cgg at tt),
* the block deck prints about 46 fF per tap-1 node for 17 units + trim; bulk at vdda (body effect
* lifts the source, which the drain headroom at ff_hot needs)
xm1 ion vip sa vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 iop vin sb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration: 3 equal high_po segments, w=0.35 l=32.1 (about 32.9 kOhm each with heads, 99 kOhm)
xrs1 sa rs1 vss sky130_fd_pr__res_high_po w=0.35 l=32.1
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=32.1
xrs3 rs2 sb vss sky130_fd_pr__res_high_po w=0.35 l=32.1
* sinks: contract NMOS (W=1 L=2 at 2.5 uA from vbn), one per output; Vds = 0.6 V, vdsat about 0.19 V
xmsa iop vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb ion vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends navpf_gm_unit

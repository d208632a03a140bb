.subckt navpf_gm_unit vip vin iop ion vbp_gm vbn_gm vdda vss units=1
* A tap's identical units are one instance with every device multiplied (m on the X line does not reach the kit's
* devices; mult is the kit's mismatch area). Mismatch decks build the tap from separate units instead.
* tails: contract PMOS at the core current from vbp_gm (4.35 uA at tt, 2.95 ss_cold, 6.25 ff_hot)
xmta sa vbp_gm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m={units} mult={units} ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb sb vbp_gm vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m={units} mult={units} ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: LVT W=4 L=0.35 with about 3.3 fF of gate (tap budget, R2), the device that the bias core copies; bulk at
* vdda, whose body effect lifts the source for the drain headroom at ff_hot
xm1 ion vip sa vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 iop vin sb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration: 3 x 32.9 kOhm high_po, acting as n Rs (n about 1.2) against 2/gm of the pair
xrs1 sa rs1 vss sky130_fd_pr__res_high_po w=0.35 l=32.1 m={units} mult={units}
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=32.1 m={units} mult={units}
xrs3 rs2 sb vss sky130_fd_pr__res_high_po w=0.35 l=32.1 m={units} mult={units}
* sinks: contract NMOS from vbn_gm, the core's own mirror, so tails and sinks carry one current
xmsa iop vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb ion vbn_gm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends navpf_gm_unit

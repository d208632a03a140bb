* units: identical units on one tap as one instance, every device multiplied (m on the X line does not reach the
* kit's devices; mult is the kit's mismatch area). Mismatch decks build the tap from separate units instead.
.subckt navpf_gm_unit vip vin iop ion vbp vbn vdda vss units=1
* tails: contract PMOS at 2.5 uA from vbp; Vsd 0.81 / 0.44 / 1.15 V (tt / ss_cold / ff_hot)
xmta sa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m={units} mult={units} ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb sb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m={units} mult={units} ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: LVT W=4 L=0.35 for gm/Id about 14 at 2.5 uA with about 3.3 fF of gate (tap budget, R2); bulk at vdda,
* whose body effect lifts the source for the drain headroom at ff_hot (0.23 V)
xm1 ion vip sa vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 iop vin sb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m={units} mult={units} ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration: 3 x 32.9 kOhm high_po, a bit over half of 1/gm_u (2/gm about 81 kOhm at tt)
xrs1 sa rs1 vss sky130_fd_pr__res_high_po w=0.35 l=32.1 m={units} mult={units}
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=32.1 m={units} mult={units}
xrs3 rs2 sb vss sky130_fd_pr__res_high_po w=0.35 l=32.1 m={units} mult={units}
* sinks: contract NMOS at 2.5 uA from vbn; Vds 0.6 V, vdsat about 0.19 V
xmsa iop vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb ion vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m={units} mult={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends navpf_gm_unit

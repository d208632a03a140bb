.subckt navpf_rin inp inn bp bn bwt0 bwt1 bwt2 bwt3 bwt4 assist vdda vss
* UNIT RESISTOR
* Every resistor is one unit of res_high_po, w = 2.85 um, each a separate instance with its own mismatch draw. Equal
* units keep every segment ratio free of the sheet and head resistance corners.
* R_u = 115 ohm of heads + 325 ohm/sq x (l + 0.247)/2.849, about 568 ohm at tt; ru_l centres the codes that the trim
* procedure picks at ss and ff (each +0.10 um adds 11.4 ohm to R_u).
.param ru_l = 3.72

* Bits of 0.5 to 8 units over 12.5 fixed units give Rin = Rmid (0.67 + 0.025 code), Rmid being what tt needs. The
* fixed part is as short as the 4 % step allows (3.7 % at code 0), so ss and ff land about 4 codes in from either end.

* P SIDE
* bit 4: 8 units in series
xrp4_0 inp p4_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_1 p4_1 p4_2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_2 p4_2 p4_3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_3 p4_3 p4_4 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_4 p4_4 p4_5 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_5 p4_5 p4_6 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_6 p4_6 p4_7 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_7 p4_7 np4 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 3: 4 units in series
xrp3_0 np4 p3_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp3_1 p3_1 p3_2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp3_2 p3_2 p3_3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp3_3 p3_3 np3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 2: 2 units in series
xrp2_0 np3 p2_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp2_1 p2_1 np2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 1: 1 unit
xrp1_0 np2 np1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 0: 2 units in parallel
xrp0_0 np1 np0 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp0_1 np1 np0 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* assist section: 12 units in series, 9 of them shorted while assist is high
xrpa_0 np0 pa_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_1 pa_1 pa_2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_2 pa_2 pa_3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_3 pa_3 pa_4 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_4 pa_4 pa_5 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_5 pa_5 pa_6 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_6 pa_6 pa_7 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_7 pa_7 pa_8 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_8 pa_8 pa_9 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_9 pa_9 pa_10 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_10 pa_10 pa_11 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_11 pa_11 npa vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* fixed rest: 2 units in parallel; the pin bp sees only resistor heads, no switch junction
xrpf_0 npa bp vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpf_1 npa bp vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}

* N SIDE
* bit 4: 8 units in series
xrn4_0 inn n4_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_1 n4_1 n4_2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_2 n4_2 n4_3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_3 n4_3 n4_4 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_4 n4_4 n4_5 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_5 n4_5 n4_6 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_6 n4_6 n4_7 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_7 n4_7 nn4 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 3: 4 units in series
xrn3_0 nn4 n3_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn3_1 n3_1 n3_2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn3_2 n3_2 n3_3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn3_3 n3_3 nn3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 2: 2 units in series
xrn2_0 nn3 n2_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn2_1 n2_1 nn2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 1: 1 unit
xrn1_0 nn2 nn1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 0: 2 units in parallel
xrn0_0 nn1 nn0 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn0_1 nn1 nn0 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* assist section: 12 units in series, 9 of them shorted while assist is high
xrna_0 nn0 na_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_1 na_1 na_2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_2 na_2 na_3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_3 na_3 na_4 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_4 na_4 na_5 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_5 na_5 na_6 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_6 na_6 na_7 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_7 na_7 na_8 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_8 na_8 na_9 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_9 na_9 na_10 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_10 na_10 na_11 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_11 na_11 nna vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* fixed rest: 2 units in parallel; the pin bn sees only resistor heads, no switch junction
xrnf_0 nna bn vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrnf_1 nna bn vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}

* BYPASS SWITCHES
* Gate bbN = NOT bwtN: a bit at 1 opens its switch and puts its segment in. W halves with each doubling of the
* segment, so every open switch adds the same fraction k of the segment it shorts. The sources sit at the 0.5 V
* input common mode, so every gate sees Vgs = 1.3 V.
xsp4 inp bb4 np4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362  $ bit 4, 8 units (4.5 kOhm): Ron 150 ohm, k = 0.033
xsp3 np4 bb3 np3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181  $ bit 3, 4 units: Ron 75 ohm
xsp2 np3 bb2 np2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906  $ bit 2, 2 units: Ron 38 ohm
xsp1 np2 bb1 np1 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6 nrd=0.00453 nrs=0.00453  $ bit 1, 1 unit: Ron 19 ohm
xsp0 np1 bb0 np0 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6 nrd=0.00227 nrs=0.00227  $ bit 0, half a unit: Ron 9.5 ohm; drawn as fingers
xsn4 inn bb4 nn4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362  $ N side, as the P side
xsn3 nn4 bb3 nn3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181
xsn2 nn3 bb2 nn2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906
xsn1 nn2 bb1 nn1 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6 nrd=0.00453 nrs=0.00453
xsn0 nn1 bb0 nn0 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6 nrd=0.00227 nrs=0.00227

* ASSIST BYPASS
* From the pin past the bits and 9 of the 12 assist units, so 3.5 units stay in while assist is high at every code
* (18 % of Rin at mid code). The bank then charges with the same time constant whatever the trim, about 0.9 us at
* ss_cold, where shorting the assist section alone left 40 % of Rin at mid code and the bank 7 % short when it ended.
xspa inp asb pa_9 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181  $ Ron 75 ohm, 4 % of the 3.5 units left in
xsna inn asb na_9 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181

* GATE DRIVERS
xip0 bb0 bwt0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345  $ minimum size: the trim pins are static
xin0 bb0 bwt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xip1 bb1 bwt1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xin1 bb1 bwt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xip2 bb2 bwt2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xin2 bb2 bwt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xip3 bb3 bwt3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xin3 bb3 bwt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xip4 bb4 bwt4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xin4 bb4 bwt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xipa1 asn assist vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345  $ two stages, so the pin sees one small gate
xina1 asn assist vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xipa2 asb asn vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173  $ drives 32 um of switch gate
xina2 asb asn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

* ESTIMATED WIRE LOADS
cwp_mid np0 vss 20f  $ not drawn yet: about 300 um of met1 along each string
cwn_mid nn0 vss 20f
.ends navpf_rin

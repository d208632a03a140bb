* navpf_rin: NAVPF input resistors, one per side (inp -> bp, inn -> bn), 5-bit binary bandwidth trim and
* a settle-assist bypass.
*
*   Rin(code) = Rfix + sum over bits b of (bwt_b ? Rseg_b : Ron_b),   code = bwt4..bwt0 (bit 0 = LSB)
*   Rseg_b = 0.02 * 2^b * Ru25 (Ru25 = 25 R_u), Rfix = 0.66 Ru25.
* Bypass switches: LVT NMOS, W binary-weighted against the segment they short (bit b: W = 8 um * 2^(4-b)), so
* Ron_b = k Rseg_b with one k (about 0.042 at tt; est. 0.04..0.047 over corners from one switch's Ron sweep). Then
*   Rin(code) = Ru25 * (0.66 + 0.62 k + 0.02 (1-k) code)
* is exactly linear and monotonic for any k; step/R is largest at code 0: 0.0192/0.686 = 2.8 % (limit 2.9 %).
* Rmid := Rin(15) = 0.973 Ru25. Range Rin(code)/Rmid = 0.705 .. 1.315 (ideal law 0.70 + 0.02 code: 0.70 .. 1.32);
* Rfix is 0.66, not 0.70, to win back the top of the range that k takes (ff needs about +31 %).
*
* Every resistor is one unit R_u of res_high_po, w = 2.85 um (separate instances, one mismatch draw each;
* equal units make every segment ratio independent of the sheet and head resistance corners).
* assist (0/vddd, high during the sequencer's settle assist) shorts 0.60 Ru25 = 62 % of Rmid per side: with
* the 100 ohm source and ~100 ohm input switch the bank's RC drops to 0.40 of normal at code 15 (block deck).
* Order from the pin inp: bit 4, 3, 2, 1, 0, assist section, fixed rest; bp/bn touch only a resistor head, no
* switch junction. The signal nodes sit at the 0.5 V input common mode, so every switch gate sees Vgs = 1.3 V.
*
* Simulated (schematic only): benches/blocks/rin.sp at tt, ss_cold and ff_hot: Rmid 11.29 / 12.51 / 9.98 kOhm,
* largest step 2.81 / 2.79 / 2.80 %, no negative step, assist RC ratio 0.400 / 0.400 / 0.402. Not simulated:
* mismatch, noise, the switches' distortion at large out-of-band swings.

.subckt navpf_rin inp inn bp bn bwt0 bwt1 bwt2 bwt3 bwt4 assist vdda vss
* Rmid = Rin(15) = 24.33 R_u + the bit-4 switch (about 150 ohm). R_u = 115 ohm of heads + 325 ohm/sq x (l + 0.247)/2.849
* at tt. l = 2.82 um gives R_u = 464.5 ohm and Rmid about 11.30 kOhm at tt; each +0.10 um of ru_l adds 11.4 ohm to
* R_u and 277 ohm to Rmid (tune here only).
.param ru_l = 2.82

* ---- P side: inp -> bp ----
* bit 4: 8 units in series, 0.32 Ru25
xrp4_0 inp p4_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_1 p4_1 p4_2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_2 p4_2 p4_3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_3 p4_3 p4_4 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_4 p4_4 p4_5 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_5 p4_5 p4_6 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_6 p4_6 p4_7 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp4_7 p4_7 np4 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 3: 4 units in series, 0.16 Ru25
xrp3_0 np4 p3_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp3_1 p3_1 p3_2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp3_2 p3_2 p3_3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp3_3 p3_3 np3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 2: 2 units in series, 0.08 Ru25
xrp2_0 np3 p2_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp2_1 p2_1 np2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 1: 1 unit, 0.04 Ru25
xrp1_0 np2 np1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 0: 2 units in parallel, 0.02 Ru25
xrp0_0 np1 np0 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrp0_1 np1 np0 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* assist section: 15 units in series, 0.60 Ru25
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
xrpa_11 pa_11 pa_12 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_12 pa_12 pa_13 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_13 pa_13 pa_14 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpa_14 pa_14 npa vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* fixed rest: 2 units in parallel then 1 unit, 0.06 Ru25; the pin bp sees only this resistor's head
xrpf_0 npa pf_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpf_1 npa pf_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrpf_2 pf_1 bp vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}

* ---- N side: inn -> bn (mirror of the P side) ----
* bit 4: 8 units in series, 0.32 Ru25
xrn4_0 inn n4_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_1 n4_1 n4_2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_2 n4_2 n4_3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_3 n4_3 n4_4 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_4 n4_4 n4_5 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_5 n4_5 n4_6 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_6 n4_6 n4_7 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn4_7 n4_7 nn4 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 3: 4 units in series, 0.16 Ru25
xrn3_0 nn4 n3_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn3_1 n3_1 n3_2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn3_2 n3_2 n3_3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn3_3 n3_3 nn3 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 2: 2 units in series, 0.08 Ru25
xrn2_0 nn3 n2_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn2_1 n2_1 nn2 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 1: 1 unit, 0.04 Ru25
xrn1_0 nn2 nn1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* bit 0: 2 units in parallel, 0.02 Ru25
xrn0_0 nn1 nn0 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrn0_1 nn1 nn0 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* assist section: 15 units in series, 0.60 Ru25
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
xrna_11 na_11 na_12 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_12 na_12 na_13 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_13 na_13 na_14 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrna_14 na_14 nna vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
* fixed rest: 2 units in parallel then 1 unit, 0.06 Ru25; the pin bn sees only this resistor's head
xrnf_0 nna nf_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrnf_1 nna nf_1 vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}
xrnf_2 nf_1 bn vss sky130_fd_pr__res_high_po w=2.85 l={ru_l}

* ---- bypass switches: gate bbN = NOT bwtN, so bit = 1 opens the switch and puts the segment in ----
* W = 8 um * 2^(4-b): Ron about 150 ohm at 8 um (tt, Vs = 0.5 V, Vg = vdda), k = Ron_b/Rseg_b = 0.04 for every bit.
xsp4 inp bb4 np4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362  $ bit 4, 0.32 Ru25 (3.7 kOhm): Ron 150 ohm
xsp3 np4 bb3 np3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181  $ bit 3, 0.16 Ru25: Ron 75 ohm
xsp2 np3 bb2 np2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906  $ bit 2, 0.08 Ru25: Ron 38 ohm
xsp1 np2 bb1 np1 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6 nrd=0.00453 nrs=0.00453  $ bit 1, 0.04 Ru25: Ron 19 ohm
xsp0 np1 bb0 np0 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6 nrd=0.00227 nrs=0.00227  $ bit 0, 0.02 Ru25: Ron 9.5 ohm; drawn as fingers
xsn4 inn bb4 nn4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362  $ N side, same as P
xsn3 nn4 bb3 nn3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181
xsn2 nn3 bb2 nn2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906
xsn1 nn2 bb1 nn1 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6 nrd=0.00453 nrs=0.00453
xsn0 nn1 bb0 nn0 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6 nrd=0.00227 nrs=0.00227

* ---- assist bypass: shorts the 0.60 Ru25 section (62 % of Rmid) while assist is high ----
xspa np0 asb npa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181  $ Ron 75 ohm, 1 % of the 6.9 kOhm (0.60 Ru25) it shorts
xsna nn0 asb nna vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181

* ---- gate drivers on vdda (static trim pins; assist changes once a wake-up) ----
* trim bits: one inverter each drives both sides' bypass gates (up to 256 um of gate, static, no speed needed)
xip0 bb0 bwt0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345  $ minimum-size inverter, static
xin0 bb0 bwt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xip1 bb1 bwt1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xin1 bb1 bwt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xip2 bb2 bwt2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xin2 bb2 bwt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xip3 bb3 bwt3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xin3 bb3 bwt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xip4 bb4 bwt4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xin4 bb4 bwt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* assist: two inverters, so the pin carries one small gate and the switches get a full vdda level
xipa1 asn assist vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xina1 asn assist vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xipa2 asb asn vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173  $ drives 32 um of switch gate
xina2 asb asn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

* estimated wire loads (not drawn yet): the two resistor strings and their taps, about 300 um of met1 each side
cwp_mid np0 vss 20f  $ estimate
cwn_mid nn0 vss 20f  $ estimate
.ends navpf_rin

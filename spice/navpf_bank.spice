* navpf_bank: NAVPF capacitor bank, 2 x 8 paths of 34.5 pF, with input switches, held-tap read switches,
* power-down equalisers and tap resets.
*
* Path k (k = 0..7): P capacitor cp<k>, N capacitor cn<k>.
*   input switches : phase p<k> connects cp<k> to bp and cn<k> to bn.
*   read switches  : tap i of path j on phase p((j+1+i) mod 8): Gm+ (gp0/gn0) on p(j+1), Gm0 (gp1/gn1) on p(j+2),
*                    Gm- (gp2/gn2) on p(j+3); so during phase k Gm+ reads path k-1, Gm0 path k-2, Gm- path k-3,
*                    all held capacitors, never the one being charged (design review R0).
*   equalisers     : eq connects cp<k> to cn<k> while the phases are stopped (R4): every wake starts empty.
*   tap resets     : gap shorts gp<i> to gn<i> in each non-overlap gap (R2): every read starts from zero.
*
* Capacitor: per path 8 MIM units in parallel, 4 cap_mim_m3_1 stacked under 4 cap_mim_m3_2 (4 stacked pairs):
*   C_unit = 2.0 fF/um2 x (w + 0.15)(l + 0.15) at tt = 2.0f x 46.43^2 = 4.31 pF; 8 units = 34.5 pF per path.
*   Stack metal order met3 / capm / met4 / capm2 / met5: the m3_1 top plate (c0, capm) is contacted up to met4,
*   which is the m3_2 bottom plate (c1). So the path node is met4 (m3_1 c0 and m3_2 c1), and vss is met3 (m3_1 c1,
*   the plate nearest the substrate) and met5 (m3_2 c0). The path node is then shielded by vss on both sides;
*   the substrate-facing bottom plate goes to vss as the plan asks.
*   Drawn by layout/navpf_bank.py: the 64 stacked pairs in a common-centroid 8 x 8 array (each path one orbit of
*   a quarter turn about the centre), a ring of dummy strips, a vss guard grid between units and vss shields
*   between the met2 tracks; 0.257 mm2 with the switch area.
*
* Switch sizes (LVT NMOS, L = 0.15 um, gates at 0/vddd, channel near the 0.5 V common mode):
*   input  W = 13 um: Ron about 93 ohm at tt, 108 ohm at ss_cold (block deck), <= 1 % of the 11.5 kOhm series R.
*   read   W = 0.60 um (Gm+, Gm-), 0.85 um (Gm0) = 17:12 like the gate loads they charge; Ron 2.4 / 1.6 kOhm at tt,
*          3.4 / 2.2 kOhm at ss_cold; with 0.1 pF (17/12 of it for Gm0) of Gm gates Ron x Ct = 0.38 ns at ss_cold.
*   reset  W = 1 um: differential tau = Ron x Ct/2 = 1.8 kOhm x 0.085 pF = 0.15 ns at ss_cold, in a gap of ~1.9 ns.
*   equaliser W = 1 um: tau = Ron x C/2 = 1.8 kOhm x 17 pF = 31 ns at ss_cold; a power-down lasts microseconds.
* Tap node: 8 read-switch drains + 1 reset switch + its line in the read row.
*
* This netlist has no wire loads: every bench simulates the extraction of the drawn bank (signoff/bank.toml).

.subckt navpf_bank bp bn p0 p1 p2 p3 p4 p5 p6 p7 gap eq gp0 gp1 gp2 gn0 gn1 gn2 vss

* ---- path 0: input on p0; read by Gm+ on p1, Gm0 on p2, Gm- on p3 ----
xcp0_0 cp0 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28  $ unit 46.28 x 46.28 um: 4.31 pF, separate instances (one mismatch draw each)
xcp0_0s vss cp0 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28  $ stacked over it: c1 (met4) is the path node
xcp0_1 cp0 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp0_1s vss cp0 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp0_2 cp0 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp0_2s vss cp0 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp0_3 cp0 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp0_3s vss cp0 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn0_0 cn0 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn0_0s vss cn0 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn0_1 cn0 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn0_1s vss cn0 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn0_2 cn0 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn0_2s vss cn0 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn0_3 cn0 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn0_3s vss cn0 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xip0 bp p0 cp0 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223  $ input switch, Ron 93 ohm at tt, 108 at ss_cold
xin0 bn p0 cn0 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xr0p0 gp0 p1 cp0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483  $ Gm+ read (12 units)
xr0n0 gn0 p1 cn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr1p0 gp1 p2 cp0 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341  $ Gm0 read (17 units): W 17/12 of 0.60
xr1n0 gn1 p2 cn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr2p0 gp2 p3 cp0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483  $ Gm- read (12 units)
xr2n0 gn2 p3 cn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xe0 cp0 eq cn0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29  $ equaliser (R4)

* ---- path 1: input on p1; read by Gm+ on p2, Gm0 on p3, Gm- on p4 ----
xcp1_0 cp1 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp1_0s vss cp1 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp1_1 cp1 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp1_1s vss cp1 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp1_2 cp1 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp1_2s vss cp1 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp1_3 cp1 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp1_3s vss cp1 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn1_0 cn1 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn1_0s vss cn1 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn1_1 cn1 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn1_1s vss cn1 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn1_2 cn1 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn1_2s vss cn1 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn1_3 cn1 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn1_3s vss cn1 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xip1 bp p1 cp1 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xin1 bn p1 cn1 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xr0p1 gp0 p2 cp1 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr0n1 gn0 p2 cn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr1p1 gp1 p3 cp1 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr1n1 gn1 p3 cn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr2p1 gp2 p4 cp1 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr2n1 gn2 p4 cn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xe1 cp1 eq cn1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- path 2: input on p2; read by Gm+ on p3, Gm0 on p4, Gm- on p5 ----
xcp2_0 cp2 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp2_0s vss cp2 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp2_1 cp2 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp2_1s vss cp2 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp2_2 cp2 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp2_2s vss cp2 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp2_3 cp2 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp2_3s vss cp2 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn2_0 cn2 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn2_0s vss cn2 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn2_1 cn2 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn2_1s vss cn2 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn2_2 cn2 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn2_2s vss cn2 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn2_3 cn2 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn2_3s vss cn2 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xip2 bp p2 cp2 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xin2 bn p2 cn2 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xr0p2 gp0 p3 cp2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr0n2 gn0 p3 cn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr1p2 gp1 p4 cp2 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr1n2 gn1 p4 cn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr2p2 gp2 p5 cp2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr2n2 gn2 p5 cn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xe2 cp2 eq cn2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- path 3: input on p3; read by Gm+ on p4, Gm0 on p5, Gm- on p6 ----
xcp3_0 cp3 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp3_0s vss cp3 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp3_1 cp3 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp3_1s vss cp3 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp3_2 cp3 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp3_2s vss cp3 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp3_3 cp3 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp3_3s vss cp3 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn3_0 cn3 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn3_0s vss cn3 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn3_1 cn3 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn3_1s vss cn3 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn3_2 cn3 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn3_2s vss cn3 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn3_3 cn3 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn3_3s vss cn3 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xip3 bp p3 cp3 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xin3 bn p3 cn3 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xr0p3 gp0 p4 cp3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr0n3 gn0 p4 cn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr1p3 gp1 p5 cp3 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr1n3 gn1 p5 cn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr2p3 gp2 p6 cp3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr2n3 gn2 p6 cn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xe3 cp3 eq cn3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- path 4: input on p4; read by Gm+ on p5, Gm0 on p6, Gm- on p7 ----
xcp4_0 cp4 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp4_0s vss cp4 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp4_1 cp4 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp4_1s vss cp4 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp4_2 cp4 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp4_2s vss cp4 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp4_3 cp4 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp4_3s vss cp4 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn4_0 cn4 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn4_0s vss cn4 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn4_1 cn4 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn4_1s vss cn4 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn4_2 cn4 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn4_2s vss cn4 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn4_3 cn4 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn4_3s vss cn4 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xip4 bp p4 cp4 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xin4 bn p4 cn4 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xr0p4 gp0 p5 cp4 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr0n4 gn0 p5 cn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr1p4 gp1 p6 cp4 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr1n4 gn1 p6 cn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr2p4 gp2 p7 cp4 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr2n4 gn2 p7 cn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xe4 cp4 eq cn4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- path 5: input on p5; read by Gm+ on p6, Gm0 on p7, Gm- on p0 ----
xcp5_0 cp5 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp5_0s vss cp5 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp5_1 cp5 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp5_1s vss cp5 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp5_2 cp5 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp5_2s vss cp5 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp5_3 cp5 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp5_3s vss cp5 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn5_0 cn5 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn5_0s vss cn5 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn5_1 cn5 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn5_1s vss cn5 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn5_2 cn5 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn5_2s vss cn5 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn5_3 cn5 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn5_3s vss cn5 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xip5 bp p5 cp5 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xin5 bn p5 cn5 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xr0p5 gp0 p6 cp5 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr0n5 gn0 p6 cn5 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr1p5 gp1 p7 cp5 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr1n5 gn1 p7 cn5 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr2p5 gp2 p0 cp5 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr2n5 gn2 p0 cn5 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xe5 cp5 eq cn5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- path 6: input on p6; read by Gm+ on p7, Gm0 on p0, Gm- on p1 ----
xcp6_0 cp6 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp6_0s vss cp6 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp6_1 cp6 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp6_1s vss cp6 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp6_2 cp6 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp6_2s vss cp6 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp6_3 cp6 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp6_3s vss cp6 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn6_0 cn6 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn6_0s vss cn6 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn6_1 cn6 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn6_1s vss cn6 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn6_2 cn6 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn6_2s vss cn6 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn6_3 cn6 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn6_3s vss cn6 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xip6 bp p6 cp6 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xin6 bn p6 cn6 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xr0p6 gp0 p7 cp6 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr0n6 gn0 p7 cn6 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr1p6 gp1 p0 cp6 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr1n6 gn1 p0 cn6 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr2p6 gp2 p1 cp6 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr2n6 gn2 p1 cn6 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xe6 cp6 eq cn6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- path 7: input on p7; read by Gm+ on p0, Gm0 on p1, Gm- on p2 ----
xcp7_0 cp7 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp7_0s vss cp7 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp7_1 cp7 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp7_1s vss cp7 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp7_2 cp7 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp7_2s vss cp7 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcp7_3 cp7 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcp7_3s vss cp7 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn7_0 cn7 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn7_0s vss cn7 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn7_1 cn7 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn7_1s vss cn7 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn7_2 cn7 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn7_2s vss cn7 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xcn7_3 cn7 vss sky130_fd_pr__cap_mim_m3_1 w=46.28 l=46.28
xcn7_3s vss cn7 sky130_fd_pr__cap_mim_m3_2 w=46.28 l=46.28
xip7 bp p7 cp7 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xin7 bn p7 cn7 vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223
xr0p7 gp0 p0 cp7 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr0n7 gn0 p0 cn7 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr1p7 gp1 p1 cp7 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr1n7 gn1 p1 cn7 vss sky130_fd_pr__nfet_01v8_lvt w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 nrd=0.341 nrs=0.341
xr2p7 gp2 p2 cp7 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xr2n7 gn2 p2 cn7 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483
xe7 cp7 eq cn7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- tap resets (R2): gap shorts each tap's P and N inputs ----
xt0 gp0 gap gn0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29  $ tap reset
xt1 gp1 gap gn1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xt2 gp2 gap gn2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.ends navpf_bank

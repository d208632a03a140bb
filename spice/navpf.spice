.include navpf_gm.spice

.subckt navpf vdda vddd vss inp inn outp outn clk16 en iref wtc0 wtc1 wtc2 wtc3 wtc4 wtc5
+ wto0 wto1 wto2 wto3 wto4 wto5 bwt0 bwt1 bwt2 bwt3 bwt4 ready

* the sequencer comes from the deck: transistor cells or co-simulation
xseq clk16 en gclk bias_en cmfb_en phase_en assist ready vddd vss navpf_seq
xbias iref bias_en pd vbp vbn vcm vbp_gm vbn_gm vdda vss navpf_bias
xpg gclk phase_en p0 p1 p2 p3 p4 p5 p6 p7 gap eq vddd vss navpf_phasegen
xrin inp inn bp bn bwt0 bwt1 bwt2 bwt3 bwt4 assist vdda vss navpf_rin
xbank bp bn p0 p1 p2 p3 p4 p5 p6 p7 gap eq gp0 gp1 gp2 gn0 gn1 gn2 vss navpf_bank
xgm gp0 gp1 gp2 gn0 gn1 gn2 iop ion wtc0 wtc1 wtc2 wtc3 wtc4 wtc5 wto0 wto1 wto2 wto3 wto4 wto5 vbp_gm vbn_gm vdda vss navpf_gm
xtia iop ion outp outn vcm vbp vbn cmfb_en pd vdda vss navpf_tia

* WIRE LOADS (estimates until the floorplan is extracted)
* phase lines and gap: about 300 um of met2 to the bank's switch rows at 0.1 fF/um
cwp0 p0 vss 30f
cwp1 p1 vss 30f
cwp2 p2 vss 30f
cwp3 p3 vss 30f
cwp4 p4 vss 30f
cwp5 p5 vss 30f
cwp6 p6 vss 30f
cwp7 p7 vss 30f
cwgap gap vss 30f
cweq eq vss 30f
* tap nets: about 150 um to the transconductor row, kept short for Ct (R2)
cwgp0 gp0 vss 15f
cwgp1 gp1 vss 15f
cwgp2 gp2 vss 15f
cwgn0 gn0 vss 15f
cwgn1 gn1 vss 15f
cwgn2 gn2 vss 15f
* gm bias lines: about 1 mm of met2 across the 43 units and 2 trim cells at 0.2 fF/um
cwbpgm vbp_gm vss 0.2p
cwbngm vbn_gm vss 0.2p
* gclk, phase_en, assist (the other enables and the reference lines carry theirs inside the blocks)
cwclk gclk vss 20f
cwph phase_en vss 10f
cwas assist vss 20f
.ends navpf

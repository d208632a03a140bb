* navpf: NAVPF top level, a harmonic-rejecting 8-path switched-capacitor bandpass filter at 2 MHz.
*
*  inp/inn -> navpf_rin (5-bit bandwidth trim, settle assist) -> bp/bn -> navpf_bank (2 x 8 x 34.5 pF, held taps)
*  -> taps gp0/gn0 (Gm+, path k-1), gp1/gn1 (Gm0, path k-2), gp2/gn2 (Gm-, path k-3) -> navpf_gm (12 : 17 : 12 units
*  plus weight trims) -> summing nodes iop/ion -> navpf_tia (Rf, CMFB) -> outp/outn.
*  clk16 -> navpf_seq (NAND2 gate on en, synchroniser, counts) -> gclk -> navpf_phasegen -> p0..p7, gap, eq.
*  iref (10 uA from the bench) -> navpf_bias -> vbp, vbn, vcm, pd.
*
* Supplies: vdda feeds the analog blocks, vddd the phase generator and the sequencer; one ground vss.
* Trim pins (static): wtc0..5 and wto0..5 weight trims of Gm0 and Gm+ (offset binary, 32 = none), bwt0..4
* bandwidth trim (15 = mid). The sequencer is synthesised from rtl/navpf_seq.sv (make seq; generated, not committed).
.include navpf_gm.spice
.include ../build/seq/navpf_seq.spice

.subckt navpf vdda vddd vss inp inn outp outn clk16 en iref wtc0 wtc1 wtc2 wtc3 wtc4 wtc5
+ wto0 wto1 wto2 wto3 wto4 wto5 bwt0 bwt1 bwt2 bwt3 bwt4 ready

xseq clk16 en gclk bias_en cmfb_en phase_en assist ready vddd vss navpf_seq
xbias iref bias_en pd vbp vbn vcm vdda vss navpf_bias
xpg gclk phase_en p0 p1 p2 p3 p4 p5 p6 p7 gap eq vddd vss navpf_phasegen
xrin inp inn bp bn bwt0 bwt1 bwt2 bwt3 bwt4 assist vdda vss navpf_rin
xbank bp bn p0 p1 p2 p3 p4 p5 p6 p7 gap eq gp0 gp1 gp2 gn0 gn1 gn2 vss navpf_bank
xgm gp0 gp1 gp2 gn0 gn1 gn2 iop ion wtc0 wtc1 wtc2 wtc3 wtc4 wtc5 wto0 wto1 wto2 wto3 wto4 wto5 vbp vbn vdda vss navpf_gm
xtia iop ion outp outn vcm vbp vbn cmfb_en pd vdda vss navpf_tia

* Estimated wire loads of the nets between blocks (plain capacitors: estimates, to be replaced by extraction once
* the floorplan is drawn). Phase lines and gap: about 300 um of met2 from the phase generator to the bank's switch
* rows, 0.1 fF/um with neighbours. Tap nets: about 150 um from the bank to the transconductor row, kept short for
* Ct (design review R2). Enables and bias lines carry their own estimates inside navpf_bias and the blocks.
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
cwgp0 gp0 vss 15f
cwgp1 gp1 vss 15f
cwgp2 gp2 vss 15f
cwgn0 gn0 vss 15f
cwgn1 gn1 vss 15f
cwgn2 gn2 vss 15f
cwclk gclk vss 20f
cwph phase_en vss 10f
cwas assist vss 20f
.ends navpf

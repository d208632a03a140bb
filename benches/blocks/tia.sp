navpf_tia block deck: transimpedance, dominant pole, quiescent current, output common mode
.include ../../spice/navpf_gm_unit.spice
.include ../../spice/navpf_gm_trim.spice
.include ../../spice/navpf_gm.spice
.include ../../spice/navpf_tia.spice

vdda vdda 0 {vdd}
* the TIA's own supply, for its quiescent current
vddt vddt 0 {vdd}
* bias from navpf_bias and a 10 uA reference; the top level's wire estimate on the gm lines
vrefsup refsup 0 {vdd}
iref refsup iref 10u
vbe sbe 0 {vddd}
rbe sbe bias_en 100
xbias iref bias_en pd_bias vbp vbn vcm vbp_gm vbn_gm vdda 0 navpf_bias
cwbp vbp_gm 0 0.2p
cwbn vbn_gm 0 0.2p
* control pins through 100 Ohm: cmfb_en high, pd low
ven sen 0 {vddd}
ren sen cmfb_en 100
vpd spd 0 0
rpd spd pd 100
* taps held at 0.5 V through 100 Ohm, codes at mid scale (32)
vtap tap 0 0.5
rt0 tap gp0 100
rt1 tap gp1 100
rt2 tap gp2 100
rt3 tap gn0 100
rt4 tap gn1 100
rt5 tap gn2 100
vhi hi 0 {vddd}
xgm gp0 gp1 gp2 gn0 gn1 gn2 iop ion 0 0 0 0 0 hi 0 0 0 0 0 hi vbp_gm vbn_gm vdda 0 navpf_gm
* test current: 1 A (AC) pushed into iop and pulled from ion
* Zt = (V(outp)-V(outn)) per ampere pushed into iop and pulled from ion (ideally 2 Rf), at 1 kHz and 2 MHz,
* with 2 pF on each output and the real navpf_gm (taps at 0.5 V, mid codes) on the summing nodes
iinp 0 iop dc 0 ac 1
iinn ion 0 dc 0 ac 1
xtia iop ion outp outn vcm vbp vbn cmfb_en pd vddt 0 navpf_tia
* loads: 2 pF on each output (the next stage, per the architecture)
clp outp 0 2p
cln outn 0 2p

.control
save v(outp) v(outn) i(vddt) v(iop) v(ion)
op
let iq_ua = -i(vddt)*1e6
let vocm_v = (v(outp)+v(outn))/2
let vsum_v = (v(iop)+v(ion))/2
echo "iq_ua = $&iq_ua"
echo "vocm_v = $&vocm_v"
echo "vsum_v = $&vsum_v"
ac dec 40 1k 1g
let zt = mag(v(outp)-v(outn))
let zlf = zt[0]
let z3 = zlf/sqrt(2)
meas ac zt_2mhz_ohm find zt at=2meg
meas ac pole_hz when zt=z3 fall=1
let zt_ohm = zlf
let pole_mhz = pole_hz/1e6
echo "zt_ohm = $&zt_ohm"
let zt_2mhz_ohm = zt_2mhz_ohm
echo "pole_mhz = $&pole_mhz"
echo "zt_2mhz_ohm = $&zt_2mhz_ohm"
.endc
.end

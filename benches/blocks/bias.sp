navpf_bias block deck: operating point, unit currents, settling after bias_en, power-down current

.include ../../spice/navpf_bias.spice

Vdda vdda 0 {vdd}
* the bench reference: 10 uA into iref from its own supply (excluded from the block's current)
Vrs vrs 0 {vdd}
Iref vrs iref 10u
* loads' own supply and drain bias
Vld vld 0 {vdd}
Vmid vmid 0 {vdd/2}
* bias_en from the sequencer: 0/vddd, 1 ns edge, 100 ohm source
Ven en_s 0 PWL(0 0 3u 0 3.001u {vddd})
Ren en_s bias_en 100

X1 iref bias_en pd vbp vbn vcm vbp_gm vbn_gm vdda 0 navpf_bias

* pd drives the TIA's clamps: ~20 fF estimate; vcm drives CMFB gates: ~50 fF estimate
Cpd pd 0 20f
Cvcm vcm 0 50f

* LINE LOADS
* vbp: the summing amplifier's 69 PMOS W=2 L=2, vbn its 5 NMOS W=1 L=2; vbp_gm: the 82 Gm tails, the trim cells'
* 48 series devices and their two low-level devices (132 PMOS W=2 L=2), vbn_gm the 82 sinks and 48 series devices
* (130 NMOS W=1 L=2), each line with the top level's 0.2 pF wire estimate;
* drains at vdd/2 from their own source, so vdda carries the block alone (m= only on these bench loads)
XLP vmid vbp vld vld sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=69
XLN vmid vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
XLPG vmid vbp_gm vld vld sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=132
XLNG vmid vbn_gm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=130
CWPG vbp_gm 0 0.2p
CWNG vbn_gm 0 0.2p

* contract devices: one unit each, drain at vdd/2 through a 0 V meter
Vmp vmid dp 0
XUP dp vbp vup vup sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vup vup 0 {vdd}
Vmn dn vmid 0
XUN dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmpg vmid dpg 0
XUPG dpg vbp_gm vupg vupg sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vupg vupg 0 {vdd}
Vmng dng vmid 0
XUNG dng vbn_gm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(vbp) v(vbn) v(vcm) v(iref) v(pd) v(vbp_gm) v(vbn_gm) i(Vdda) i(Vmp) i(Vmn) i(Vmpg) i(Vmng)
* bias_en low to 3 us (ipd_bias_na over 2.5 to 3 us), then 1 ns up through 100 ohm; figures at 8 us from the
* settled transient, not from .op
.tran 2n 8u

.control
run
meas tran vbn_v find v(vbn) at=7.99u > /dev/null
meas tran vbp_v find v(vbp) at=7.99u > /dev/null
meas tran vcm_v find v(vcm) at=7.99u > /dev/null
meas tran i_unit_p find i(Vmp) at=7.99u > /dev/null
meas tran i_unit_n find i(Vmn) at=7.99u > /dev/null
meas tran i_gm_p find i(Vmpg) at=7.99u > /dev/null
meas tran i_gm_n find i(Vmng) at=7.99u > /dev/null
meas tran vbp_gm_pd avg v(vbp_gm) from=2.5u to=2.99u > /dev/null
meas tran vbn_gm_pd avg v(vbn_gm) from=2.5u to=2.99u > /dev/null
meas tran ipd avg i(Vdda) from=2.5u to=2.99u > /dev/null
meas tran iact avg i(Vdda) from=7.5u to=7.99u > /dev/null
meas tran viref_pd avg v(iref) from=2.5u to=2.99u > /dev/null
meas tran vbp_pd avg v(vbp) from=2.5u to=2.99u > /dev/null
meas tran vbn_pd avg v(vbn) from=2.5u to=2.99u > /dev/null
meas tran vcm_pd avg v(vcm) from=2.5u to=2.99u > /dev/null
* (meas output goes to /dev/null so that only the echoed figures are printed)
* settling: all four unit currents within 1% of their final value (stricter than 1% of the line voltage)
let ep = abs(i(Vmp)/i_unit_p - 1)
let en = abs(i(Vmn)/i_unit_n - 1)
let epg = abs(i(Vmpg)/i_gm_p - 1)
let eng = abs(i(Vmng)/i_gm_n - 1)
let e1 = (ep + en + abs(ep - en))/2
let e2 = (epg + eng + abs(epg - eng))/2
let e = (e1 + e2 + abs(e1 - e2))/2
meas tran t_last when e=0.01 cross=last > /dev/null
let t_settle_us = (t_last - 3u)*1e6
let vbn_v = vbn_v
let i_unit_p_ua = -i_unit_p*1e6
let i_unit_n_ua = -i_unit_n*1e6
let i_gm_p_ua = -i_gm_p*1e6
let i_gm_n_ua = -i_gm_n*1e6
let ipd_bias_na = -ipd*1e9
let iact_bias_ua = -iact*1e6
let viref_pd_mv = viref_pd*1e3
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcm_v = $&vcm_v"
echo "i_unit_p_ua = $&i_unit_p_ua"
echo "i_unit_n_ua = $&i_unit_n_ua"
echo "i_gm_p_ua = $&i_gm_p_ua"
echo "i_gm_n_ua = $&i_gm_n_ua"
echo "t_settle_us = $&t_settle_us"
echo "ipd_bias_na = $&ipd_bias_na"
echo "iact_bias_ua = $&iact_bias_ua"
echo "viref_pd_mv = $&viref_pd_mv"
echo "info: power-down lines vbp $&vbp_pd vbn $&vbn_pd vcm $&vcm_pd vbp_gm $&vbp_gm_pd vbn_gm $&vbn_gm_pd"
.endc
.end

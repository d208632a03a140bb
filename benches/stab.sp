navpf_tia stability: loop gain of the differential and of the common-mode loop (Middlebrook)
* The TIA's core (amplifier and CMFB, navpf_tia_core) and its feedback network (navpf_tia_fb) are the
* two halves of navpf_tia; here they are joined through loop probes at the core's outputs, which both
* loops pass (the CMFB senses the probed side). Real loads: 2 pF on each output, the real navpf_gm
* (biased, taps at 0.5 V, mid codes) on the summing nodes.
* Per side a 0 V source in series (voltage injection) and a current source into the load side
* (current injection); DM runs drive the two sides in opposition, CM runs alike.
* Tv = -v(core side)/v(load side) with voltage injection; Ti = -i(core side)/i(load side) with current
* injection; T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection, exact for either side's
* impedance). Phase margin = 180 deg + phase of T where |T| = 1.
.include ../spice/navpf_gm_unit.spice
.include ../spice/navpf_gm_trim.spice
.include ../spice/navpf_gm.spice
.include ../spice/navpf_tia.spice

vdda vdda 0 {vdd}
* Bias stand-in until navpf_bias is wired: contract reference diodes fed by 2.5 uA bench sources;
* vcm from a 0.6 V source.
ibp vbp 0 2.5u
xdp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibn vdda vbn 2.5u
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcm vcm 0 0.6
ven sen 0 {vddd}
ren sen cmfb_en 100
vpd spd 0 0
rpd spd pd 100
vtap tap 0 0.5
rt0 tap gp0 100
rt1 tap gp1 100
rt2 tap gp2 100
rt3 tap gn0 100
rt4 tap gn1 100
rt5 tap gn2 100
vhi hi 0 {vddd}
xgm gp0 gp1 gp2 gn0 gn1 gn2 iop ion 0 0 0 0 0 hi 0 0 0 0 0 hi vbp vbn vdda 0 navpf_gm

xcore iop ion ap an outp outn vcm vbp vbn cmfb_en pd vdda 0 navpf_tia_core
* loop probes (bench instruments): core side ap/an, load side outp/outn
vprp outp ap dc 0 ac 0
vprn outn an dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0
xfb iop ion outp outn 0 navpf_tia_fb
clp outp 0 2p
cln outn 0 2p

.control
save v(ap) v(an) v(outp) v(outn) i(vprp) i(vprn)
* differential loop: voltage injection (ac1), current injection (ac2)
alter vprp ac = 1
alter vprn ac = -1
ac dec 40 10k 2g
let tv = -(v(ap)-v(an))/(v(outp)-v(outn))
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = -1
ac dec 40 10k 2g
* core-side current into the load side, differential; the injected difference is 2
let ic = -(i(vprp)-i(vprn))
let ti = -ic/(ic + 2)
let tvd = ac1.tv
let t = (tvd*ti - 1)/(tvd + ti + 2)
let tm = mag(t)
let tp = cph(t)*180/pi
let t0 = tm[0]
let gain_dm_db = 20*log10(t0)
echo "dc_loop_gain_dm_db = $&gain_dm_db"
meas ac ugf_dm_hz when tm=1 fall=1
meas ac phase_dm_deg find tp when tm=1 fall=1
let ugf_dm_mhz = ugf_dm_hz/1e6
let pm_dm_deg = 180 + phase_dm_deg
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "pm_dm_deg = $&pm_dm_deg"
* common-mode loop: voltage injection (ac3), current injection (ac4)
alter iprp ac = 0
alter iprn ac = 0
alter vprp ac = 1
alter vprn ac = 1
ac dec 40 10k 2g
let tv = -(v(ap)+v(an))/(v(outp)+v(outn))
alter vprp ac = 0
alter vprn ac = 0
alter iprp ac = 1
alter iprn ac = 1
ac dec 40 10k 2g
let ic = -(i(vprp)+i(vprn))
let ti = -ic/(ic + 2)
let tvc = ac3.tv
let t = (tvc*ti - 1)/(tvc + ti + 2)
let tm = mag(t)
let tp = cph(t)*180/pi
let t0 = tm[0]
let gain_cm_db = 20*log10(t0)
echo "dc_loop_gain_cm_db = $&gain_cm_db"
meas ac ugf_cm_hz when tm=1 fall=1
meas ac phase_cm_deg find tp when tm=1 fall=1
let ugf_cm_mhz = ugf_cm_hz/1e6
let pm_cm_deg = 180 + phase_cm_deg
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end

NAVPF stability bench: loop gains of the summing amplifier, differential and common mode (Middlebrook)
.include ../spice/navpf_gm.spice
.include ../spice/navpf_tia.spice

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefsup refsup 0 {vdd}
iref refsup iref 10u
ven sen 0 {vddd}
ren sen bias_en 100
rcm sen cmfb_en 100
xbias iref bias_en pd vbp vbn vcm vbp_gm vbn_gm vdda 0 navpf_bias
* the top level's wire estimate on the gm lines
cwbp vbp_gm 0 0.2p
cwbn vbn_gm 0 0.2p

* LOADS
* Taps held at 0.5 V through 100 ohm, mid codes; the real transconductors load the summing nodes.
vtap tap 0 0.5
rt0 tap gp0 100
rt1 tap gp1 100
rt2 tap gp2 100
rt3 tap gn0 100
rt4 tap gn1 100
rt5 tap gn2 100
xgm gp0 gp1 gp2 gn0 gn1 gn2 iop ion 0 0 0 0 0 vddd 0 0 0 0 0 vddd vbp_gm vbn_gm vdda 0 navpf_gm

* LOOP PROBES
* The core and the feedback network of navpf_tia, joined through probes at the core's outputs, which both
* loops pass: a 0 V source in series (voltage injection) and a current source into the load side (current
* injection), per side.
xcore iop ion ap an outp outn vcm vbp vbn cmfb_en pd vdda 0 navpf_tia_core
vprp outp ap dc 0 ac 0
vprn outn an dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0
xfb iop ion outp outn 0 navpf_tia_fb
* next stage
clp outp 0 2p
cln outn 0 2p

.control
* T = (Tv Ti - 1)/(Tv + Ti + 2) from the two injections, exact for either side's impedance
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

navpf_gm block deck: gm of each tap per trim code, trim step, tap-node input capacitance
.include ../../spice/navpf_gm_unit.spice
.include ../../spice/navpf_gm_trim.spice
.include ../../spice/navpf_gm.spice

vdda vdda 0 {vdd}

* BIAS
* navpf_bias from a 10 uA reference, on a supply of its own so that idd_ua is the transconductors'
vddb vddb 0 {vdd}
vrefsup refsup 0 {vdd}
iref refsup iref 10u
ven sen 0 {vddd}
ren sen bias_en 100
xbias iref bias_en pd vbp vbn vcm vbp_gm vbn_gm vddb 0 navpf_bias
* the top level's wire estimate on the gm lines
cwbp vbp_gm 0 0.2p
cwbn vbn_gm 0 0.2p
* core current: one sink device on vbn_gm, drain at 0.6 V through a meter
vcore sinkd 0 0.6
xcore sinkd vbn_gm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap inputs: 0.5 V, 100 Ohm each; AC magnitudes set per run (differential, +-0.5)
vp0 sp0 0 dc 0.5 ac 0
vn0 sn0 0 dc 0.5 ac 0
vp1 sp1 0 dc 0.5 ac 0
vn1 sn1 0 dc 0.5 ac 0
vp2 sp2 0 dc 0.5 ac 0
vn2 sn2 0 dc 0.5 ac 0
rp0 sp0 gp0 100
rn0 sn0 gn0 100
rp1 sp1 gp1 100
rn1 sn1 gn1 100
rp2 sp2 gp2 100
rn2 sn2 gn2 100

* summing nodes held at vsum: 0.6 V here, the summing amplifier's own operating point in the production procedure
.param vsum=0.6
vop iop 0 {vsum}
von ion 0 {vsum}

* trim code pins, 0/vddd through 100 Ohm; mid code 32 (bit 5 high) to start
vtc0 wc0 0 0
vtc1 wc1 0 0
vtc2 wc2 0 0
vtc3 wc3 0 0
vtc4 wc4 0 0
vtc5 wc5 0 {vddd}
vto0 wo0 0 0
vto1 wo1 0 0
vto2 wo2 0 0
vto3 wo3 0 0
vto4 wo4 0 0
vto5 wo5 0 {vddd}
rtc0 wc0 wtc0 100
rtc1 wc1 wtc1 100
rtc2 wc2 wtc2 100
rtc3 wc3 wtc3 100
rtc4 wc4 wtc4 100
rtc5 wc5 wtc5 100
rto0 wo0 wto0 100
rto1 wo1 wto1 100
rto2 wo2 wto2 100
rto3 wo3 wto3 100
rto4 wo4 wto4 100
rto5 wo5 wto5 100

xgm gp0 gp1 gp2 gn0 gn1 gn2 iop ion wtc0 wtc1 wtc2 wtc3 wtc4 wtc5 wto0 wto1 wto2 wto3 wto4 wto5 vbp_gm vbn_gm vdda 0 navpf_gm

* START
* From all zeros Newton found the bias core and the tail servo only by gmin stepping, at every operating point of
* the code sweep and in half the mismatch samples (three times the CPU); from near it the solution agrees within the
* solver's tolerance (doc/notes/ci-budget.md).
.nodeset v(vbp_gm)={vdd-1.35} v(vbp)={vdd-1.3} v(xbias.cg)={vdd-0.5} v(xbias.ctop)={vdd-0.02} v(xbias.vt)={vdd-0.4}
+ v(vbn_gm)=0.85 v(vbn)=0.8 v(vcm)=0.6 v(xbias.rx)=0.58 v(xbias.va)=0.6 v(xbias.start)=0.02 v(xbias.cp)={vdd-0.55}
+ v(xbias.vo)={vdd-1.35} v(xbias.vt1)={vdd-0.08} v(xbias.rs)={vdd-0.5} v(xbias.cs)={vdd-0.18}

* gm at 1 kHz: current into iop per volt of V(gpN)-V(gnN), taps at 0.5 V from 100 ohm, summing nodes held at
* vsum by bench sources (the summing amplifier's virtual grounds)
.control
* result vectors live in the const plot (made before any analysis), scalars in shell variables
let gz = vector(64)
let gp = vector(64)
save v(vcm) v(iop) i(vop) i(von) i(vdda) i(vp0) i(vp1) i(vp2) i(vcore) i(vddb) v(wc5) v(vdda) v(vbp_gm) v(vbn_gm) v(xgm.xum.sa) v(xgm.xtz.sa) v(xgm.xtz.da) v(xgm.xtz.db) v(xgm.xtz.kp3) v(xgm.xtz.ta3)
+ @m.xgm.xum.xmta.msky130_fd_pr__pfet_01v8[vdsat] @m.xgm.xum.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xgm.xum.xmsa.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xtz.xmta3.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xgm.xtz.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xgm.xtz.xsast1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xgm.xtz.xmsp3.msky130_fd_pr__nfet_01v8[vdsat] v(xgm.xtp.sa) v(xgm.xtp.da) v(xgm.xtp.db) v(xgm.xtp.ta3)
+ @m.xgm.xtp.xmta3.msky130_fd_pr__pfet_01v8[vdsat] @m.xgm.xtp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xgm.xtp.xsast1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
* supply current of the transconductors at mid codes
op
let idd_ua = -i(vdda)*1e6
echo "idd_ua = $&idd_ua"
let i_core_ua = -i(vcore)*1e6
let ibias_ua = -i(vddb)*1e6
echo "i_core_ua = $&i_core_ua"
echo "ibias_ua = $&ibias_ua"
* HEADROOM
* Voltage across each device and its margin over vdsat (Gm- unit, Gm0 trim cell; summing nodes at vsum)
let vsd_tail_v = v(vdda) - v(xgm.xum.sa)
let vsd_pair_v = v(xgm.xum.sa) - v(iop)
let vds_sink_v = v(iop)
let tail_margin_v = vsd_tail_v - abs(@m.xgm.xum.xmta.msky130_fd_pr__pfet_01v8[vdsat])
let pair_margin_v = vsd_pair_v - abs(@m.xgm.xum.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sink_margin_v = vds_sink_v - abs(@m.xgm.xum.xmsa.msky130_fd_pr__nfet_01v8[vdsat])
let vsd_trim_tail_v = v(xgm.xtz.ta3) - v(xgm.xtz.sa)
let trim_tail_margin_v = vsd_trim_tail_v - abs(@m.xgm.xtz.xmta3.msky130_fd_pr__pfet_01v8[vdsat])
let vsd_trim_pair_v = v(xgm.xtz.sa) - max(v(xgm.xtz.da), v(xgm.xtz.db))
let vsd_share_v = min(v(xgm.xtz.da), v(xgm.xtz.db)) - v(iop)
let vds_trim_sink_v = v(iop) - v(xgm.xtz.kp3)
echo "vsd_tail_v = $&vsd_tail_v"
echo "tail_margin_v = $&tail_margin_v"
echo "vsd_pair_v = $&vsd_pair_v"
echo "pair_margin_v = $&pair_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "vsd_trim_tail_v = $&vsd_trim_tail_v"
echo "trim_tail_margin_v = $&trim_tail_margin_v"
echo "vsd_trim_pair_v = $&vsd_trim_pair_v"
echo "vsd_share_v = $&vsd_share_v"
echo "vds_trim_sink_v = $&vds_trim_sink_v"
* margins over vdsat of the trim cells' devices, centre (tz) and outer (tp) cell; the shares may run below
* vdsat, because their drains sit on the equal summing nodes
let trim_pair_margin_v = vsd_trim_pair_v - abs(@m.xgm.xtz.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let share_margin_v = vsd_share_v - abs(@m.xgm.xtz.xsast1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let trim_sink_margin_v = v(iop) - v(xgm.xtz.kp3) - abs(@m.xgm.xtz.xmsp3.msky130_fd_pr__nfet_01v8[vdsat])
let outer_tail_margin_v = v(xgm.xtp.ta3) - v(xgm.xtp.sa) - abs(@m.xgm.xtp.xmta3.msky130_fd_pr__pfet_01v8[vdsat])
let outer_pair_margin_v = v(xgm.xtp.sa) - max(v(xgm.xtp.da), v(xgm.xtp.db)) - abs(@m.xgm.xtp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let outer_share_margin_v = min(v(xgm.xtp.da), v(xgm.xtp.db)) - v(iop) - abs(@m.xgm.xtp.xsast1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "trim_pair_margin_v = $&trim_pair_margin_v"
echo "share_margin_v = $&share_margin_v"
echo "trim_sink_margin_v = $&trim_sink_margin_v"
echo "outer_tail_margin_v = $&outer_tail_margin_v"
echo "outer_pair_margin_v = $&outer_pair_margin_v"
echo "outer_share_margin_v = $&outer_share_margin_v"
let trim_pair_margin_min_v = min(trim_pair_margin_v, outer_pair_margin_v)
let share_margin_min_v = min(share_margin_v, outer_share_margin_v)
echo "trim_pair_margin_min_v = $&trim_pair_margin_min_v"
echo "share_margin_min_v = $&share_margin_min_v"
* DC current that the Gm block leaves in the summing nodes (tails minus sinks), the TIA absorbs it
let idc_sum_ua = (i(vop)+i(von))*1e6
let vsumx = v(iop)
set vsumv = $&vsumx
echo "idc_sum_ua = $&idc_sum_ua"
* magnitudes, for rows with a lone max
let idc_sum_abs_ua = abs(idc_sum_ua)
echo "idc_sum_abs_ua = $&idc_sum_abs_ua"
* the same with the summing nodes at vcm, where the summing amplifier holds them when no DC current flows in Rf
let vcmx = v(vcm)
set vcmv = $&vcmx
echo "vcm_v = $vcmv"
alter vop dc = $vcmv
alter von dc = $vcmv
op
let idc_sum_vcm_ua = (i(vop)+i(von))*1e6
echo "idc_sum_vcm_ua = $&idc_sum_vcm_ua"
let idc_sum_vcm_abs_ua = abs(idc_sum_vcm_ua)
echo "idc_sum_vcm_abs_ua = $&idc_sum_vcm_abs_ua"
let share_vcm_centre = min(v(xgm.xtz.da), v(xgm.xtz.db)) - $vcmv - abs(@m.xgm.xtz.xsast1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let share_vcm_outer = min(v(xgm.xtp.da), v(xgm.xtp.db)) - $vcmv - abs(@m.xgm.xtp.xsast1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let share_margin_vcm_min_v = min(share_vcm_centre, share_vcm_outer)
echo "share_margin_vcm_min_v = $&share_margin_vcm_min_v"
alter vop dc = $vsumv
alter von dc = $vsumv
let vdx = v(wc5)
set vd = $&vdx
* gm of each tap at mid codes (1 kHz); the current pushed into iop flows on into vop, so gm = i(vop)
alter vp0 ac = 0.5
alter vn0 ac = -0.5
ac lin 1 1k 1k
let gm_plus_us = real(i(vop))*1e6
echo "gm_plus_us = $&gm_plus_us"
alter vp0 ac = 0
alter vn0 ac = 0
alter vp2 ac = 0.5
alter vn2 ac = -0.5
ac lin 1 1k 1k
let gm_minus_us = real(i(vop))*1e6
echo "gm_minus_us = $&gm_minus_us"
set gmm = $&gm_minus_us
let gm_unit_us = gm_minus_us/12
echo "gm_unit_us = $&gm_unit_us"
alter vp2 ac = 0
alter vn2 ac = 0
alter vp1 ac = 0.5
alter vn1 ac = -0.5
ac lin 1 1k 1k
let gm_zero_us = real(i(vop))*1e6
echo "gm_zero_us = $&gm_zero_us"
set gmz = $&gm_zero_us
ac lin 1 2meg 2meg
* tap 1 input capacitance per node, differential drive (gates, junctions of the Gm side only)
let cin_tap1_ff = -imag(i(vp1))/(2*pi*2e6*0.5)*1e15
echo "cin_tap1_ff = $&cin_tap1_ff"
let ratio_zero_minus = $gmz/$gmm
echo "ratio_zero_minus = $&ratio_zero_minus"

* Gm0 over every wtc code and Gm+ over every wto code in one AC run a code: tap 1 is driven in quadrature
* and tap 0 in phase, so the current into vop carries Gm0 in its imaginary part and Gm+ in its real part (at
* 1 kHz both gm are real to about 1e-5); wtc and wto take the same code; loop arithmetic in the const plot
alter vp1 ac = 0.5
alter vn1 ac = -0.5
alter vp1 acphase = 90
alter vn1 acphase = 90
alter vp0 ac = 0.5
alter vn0 ac = -0.5
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  setplot const
  let b = $c
  let lvl = (b - 2*floor(b/2))*$vd
  let b = floor(b/2)
  set l = $&lvl
  alter vtc0 dc = $l
  alter vto0 dc = $l
  let lvl = (b - 2*floor(b/2))*$vd
  let b = floor(b/2)
  set l = $&lvl
  alter vtc1 dc = $l
  alter vto1 dc = $l
  let lvl = (b - 2*floor(b/2))*$vd
  let b = floor(b/2)
  set l = $&lvl
  alter vtc2 dc = $l
  alter vto2 dc = $l
  let lvl = (b - 2*floor(b/2))*$vd
  let b = floor(b/2)
  set l = $&lvl
  alter vtc3 dc = $l
  alter vto3 dc = $l
  let lvl = (b - 2*floor(b/2))*$vd
  let b = floor(b/2)
  set l = $&lvl
  alter vtc4 dc = $l
  alter vto4 dc = $l
  let lvl = (b - 2*floor(b/2))*$vd
  let b = floor(b/2)
  set l = $&lvl
  alter vtc5 dc = $l
  alter vto5 dc = $l
  ac lin 1 1k 1k
  let g = imag(i(vop))*1e6
  let h = real(i(vop))*1e6
  set gv = $&g
  set hv = $&h
  setplot const
  let gz[$c] = $gv
  let gp[$c] = $hv
  destroy all
end
* tap 1 off and back in phase, wtc at mid code
alter vp1 ac = 0
alter vn1 ac = 0
alter vp1 acphase = 0
alter vn1 acphase = 0
alter vtc0 dc = 0
alter vtc1 dc = 0
alter vtc2 dc = 0
alter vtc3 dc = 0
alter vtc4 dc = 0
alter vtc5 dc = $vd
setplot const
let gm_zero_code0_us = gz[0]
let gm_zero_code32_us = gz[32]
let gm_zero_code40_us = gz[40]
let gm_zero_code63_us = gz[63]
let gm_plus_code0_us = gp[0]
let gm_plus_code32_us = gp[32]
let gm_plus_code63_us = gp[63]
echo "gm_zero_code0_us = $&gm_zero_code0_us"
echo "gm_zero_code32_us = $&gm_zero_code32_us"
echo "gm_zero_code40_us = $&gm_zero_code40_us"
echo "gm_zero_code63_us = $&gm_zero_code63_us"
echo "gm_plus_code0_us = $&gm_plus_code0_us"
echo "gm_plus_code32_us = $&gm_plus_code32_us"
echo "gm_plus_code63_us = $&gm_plus_code63_us"
* steps in percent of the tap's gm at code 32
let dz = (gz[1,63] - gz[0,62])/gz[32]*100
let dp = (gp[1,63] - gp[0,62])/gp[32]*100
let step_max_zero_pct = vecmax(dz)
let step_min_zero_pct = vecmin(dz)
let step_max_plus_pct = vecmax(dp)
let step_min_plus_pct = vecmin(dp)
echo "step_max_zero_pct = $&step_max_zero_pct"
echo "step_min_zero_pct = $&step_min_zero_pct"
echo "step_max_plus_pct = $&step_max_plus_pct"
echo "step_min_plus_pct = $&step_min_plus_pct"
* every code's gm, for the trim procedure (benches/trim.py reads gm_zero_codeN_us and gm_plus_codeN_us)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let vz = gz[$c]
  let vp = gp[$c]
  echo "gm_zero_code{$c}_us = $&vz"
  echo "gm_plus_code{$c}_us = $&vp"
end
* input capacitance per node of taps 0 and 2 (mid codes), as for tap 1
alter vto0 dc = 0
alter vto1 dc = 0
alter vto2 dc = 0
alter vto3 dc = 0
alter vto4 dc = 0
alter vto5 dc = $vd
alter vp0 ac = 0.5
alter vn0 ac = -0.5
ac lin 1 2meg 2meg
let cin_tap0_ff = -imag(i(vp0))/(2*pi*2e6*0.5)*1e15
echo "cin_tap0_ff = $&cin_tap0_ff"
alter vp0 ac = 0
alter vn0 ac = 0
alter vp2 ac = 0.5
alter vn2 ac = -0.5
ac lin 1 2meg 2meg
let cin_tap2_ff = -imag(i(vp2))/(2*pi*2e6*0.5)*1e15
echo "cin_tap2_ff = $&cin_tap2_ff"
.endc
.end

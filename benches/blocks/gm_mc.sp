NAVPF navpf_gm mismatch deck: each tap's gm from separate units, gm over every trim code, tap input capacitance

.include ../../spice/navpf_gm_unit.spice
.include ../../spice/navpf_gm_trim.spice

vdda vdda 0 {vdd}

* BIAS
* navpf_bias from a 10 uA reference, on a supply of its own; its gm lines are this deck's vbp and vbn, and its
* mismatch is common to the three taps, so it leaves their ratios alone.
vddb vddb 0 {vdd}
vrefsup refsup 0 {vdd}
iref refsup iref 10u
ven sen 0 {vdd}
ren sen bias_en 100
xbias iref bias_en pd vbp_ref vbn_ref vcm vbp vbn vddb 0 navpf_bias
* the top level's wire estimate on the gm lines
cwbp vbp 0 0.2p
cwbn vbn 0 0.2p

* TAP INPUTS
* 0.5 V common mode, 100 Ohm each, every tap driven differentially (+-0.5)
vp0 sp0 0 dc 0.5 ac 0.5
vn0 sn0 0 dc 0.5 ac -0.5
vp1 sp1 0 dc 0.5 ac 0.5
vn1 sn1 0 dc 0.5 ac -0.5
vp2 sp2 0 dc 0.5 ac 0.5
vn2 sn2 0 dc 0.5 ac -0.5
rp0 sp0 gp0 100
rn0 sn0 gn0 100
rp1 sp1 gp1 100
rn1 sn1 gn1 100
rp2 sp2 gp2 100
rn2 sn2 gn2 100

* SUMMING NODES
* each tap into its own 0.6 V sources (the summing amplifier's virtual grounds), so one AC run gives all three gm
vop0 iop0 0 0.6
von0 ion0 0 0.6
vop1 iop1 0 0.6
von1 ion1 0 0.6
vop2 iop2 0 0.6
von2 ion2 0 0.6

* TRIM CODES
* 0/vddd through 100 Ohm, mid code 32 to start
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

* GM+ ON TAP 0
* 12 units as separate instances, each with its own mismatch draw (navpf_gm merges them into one)
xup0 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup1 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup2 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup3 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup4 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup5 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup6 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup7 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup8 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup9 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup10 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
xup11 gp0 gn0 iop0 ion0 vbp vbn vdda 0 navpf_gm_unit
* the outer trim with navpf_gm's degeneration
xtp gp0 gn0 iop0 ion0 wto0 wto1 wto2 wto3 wto4 wto5 vbp vbn vdda 0 navpf_gm_trim ldeg=61

* GM0 ON TAP 1
xuz0 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz1 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz2 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz3 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz4 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz5 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz6 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz7 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz8 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz9 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz10 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz11 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz12 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz13 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz14 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz15 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xuz16 gp1 gn1 iop1 ion1 vbp vbn vdda 0 navpf_gm_unit
xtz gp1 gn1 iop1 ion1 wtc0 wtc1 wtc2 wtc3 wtc4 wtc5 vbp vbn vdda 0 navpf_gm_trim

* GM- ON TAP 2
xum0 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum1 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum2 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum3 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum4 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum5 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum6 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum7 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum8 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum9 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum10 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit
xum11 gp2 gn2 iop2 ion2 vbp vbn vdda 0 navpf_gm_unit

.control
* result vectors live in the const plot (made before any analysis), scalars in shell variables
let gz = vector(64)
let gp = vector(64)
let gm = vector(64)
save i(vop0) i(vop1) i(vop2) i(vp0) i(vp1) i(vp2) v(wc5)
op
let vdx = v(wc5)
set vd = $&vdx

* INPUT CAPACITANCE
* per node at 2 MHz, mid codes (gates and junctions of the Gm side only)
ac lin 1 2meg 2meg
let c0 = -imag(i(vp0))/(2*pi*2e6*0.5)*1e15
let c1 = -imag(i(vp1))/(2*pi*2e6*0.5)*1e15
let c2 = -imag(i(vp2))/(2*pi*2e6*0.5)*1e15
set cin0 = $&c0
set cin1 = $&c1
set cin2 = $&c2

* GM OVER EVERY CODE
* gm at 1 kHz: current into the tap's iop source per volt of V(gpN)-V(gnN); wtc and wto step together
* wtc and wto take the same code; Gm- has no trim and is read at every code as a check of the loop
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
  let g0 = real(i(vop0))*1e6
  let g1 = real(i(vop1))*1e6
  let g2 = real(i(vop2))*1e6
  set gv0 = $&g0
  set gv1 = $&g1
  set gv2 = $&g2
  setplot const
  let gp[$c] = $gv0
  let gz[$c] = $gv1
  let gm[$c] = $gv2
  destroy all
end

* FIGURES
setplot const
let cin_tap0_ff = $cin0
let cin_tap1_ff = $cin1
let cin_tap2_ff = $cin2
let gm_plus_us = gp[32]
let gm_zero_us = gz[32]
let gm_minus_us = mean(gm)
let gm_minus_change_us = vecmax(gm) - vecmin(gm)
let gm_unit_us = gm_minus_us/12
let ratio_zero_minus = gm_zero_us/gm_minus_us
let ratio_plus_minus = gm_plus_us/gm_minus_us
let dz = (gz[1,63] - gz[0,62])/gz[32]*100
let dp = (gp[1,63] - gp[0,62])/gp[32]*100
let step_max_zero_pct = vecmax(dz)
let step_min_zero_pct = vecmin(dz)
let step_max_plus_pct = vecmax(dp)
let step_min_plus_pct = vecmin(dp)
echo "gm_plus_us = $&gm_plus_us"
echo "gm_zero_us = $&gm_zero_us"
echo "gm_minus_us = $&gm_minus_us"
echo "gm_minus_change_us = $&gm_minus_change_us"
echo "gm_unit_us = $&gm_unit_us"
echo "ratio_zero_minus = $&ratio_zero_minus"
echo "ratio_plus_minus = $&ratio_plus_minus"
echo "cin_tap0_ff = $&cin_tap0_ff"
echo "cin_tap1_ff = $&cin_tap1_ff"
echo "cin_tap2_ff = $&cin_tap2_ff"
echo "step_max_zero_pct = $&step_max_zero_pct"
echo "step_min_zero_pct = $&step_min_zero_pct"
echo "step_max_plus_pct = $&step_max_plus_pct"
echo "step_min_plus_pct = $&step_min_plus_pct"
* every code's gm, for the trim procedure
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let vz = gz[$c]
  let vp = gp[$c]
  echo "gm_zero_code{$c}_us = $&vz"
  echo "gm_plus_code{$c}_us = $&vp"
end
.endc
.end

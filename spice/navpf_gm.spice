.subckt navpf_gm gp0 gp1 gp2 gn0 gn1 gn2 iop ion wtc0 wtc1 wtc2 wtc3 wtc4 wtc5 wto0 wto1 wto2 wto3 wto4 wto5 vbp_gm vbn_gm vdda vss
* 12 : 17 : 12 units, 17/12 = 1.4167 near sqrt 2; each tap's units as one instance
* Gm+ on tap 0
xup gp0 gn0 iop ion vbp_gm vbn_gm vdda vss navpf_gm_unit units=12
* its trim with the longer degeneration (0.56 gm_u), so that its step is the centre tap's in percent
xtp gp0 gn0 iop ion wto0 wto1 wto2 wto3 wto4 wto5 vbp_gm vbn_gm vdda vss navpf_gm_trim ldeg=61

* Gm0 on tap 1
xuz gp1 gn1 iop ion vbp_gm vbn_gm vdda vss navpf_gm_unit units=17
xtz gp1 gn1 iop ion wtc0 wtc1 wtc2 wtc3 wtc4 wtc5 vbp_gm vbn_gm vdda vss navpf_gm_trim

* Gm- on tap 2
xum gp2 gn2 iop ion vbp_gm vbn_gm vdda vss navpf_gm_unit units=12

* summing node wire loads (estimate: about 200 um of met2 across the cells at 0.15 fF/um, and the run to the TIA)
cwp iop vss 40f
cwn ion vss 40f
.ends navpf_gm

* navpf_gm: the three tap transconductors of NAVPF, summed on the summing nodes iop/ion.
* Gm+ = 12 units + trim cell (wto) on tap gp0/gn0; Gm0 = 17 units + trim cell (wtc) on gp1/gn1;
* Gm- = 12 units on gp2/gn2 (12 : 17 : 12, 17/12 = 1.4167 near sqrt 2). Units are separate instances.
* Not a leaf cell: decks .include navpf_gm_unit.spice and navpf_gm_trim.spice beside this file;
* this file includes nothing.
.subckt navpf_gm gp0 gp1 gp2 gn0 gn1 gn2 iop ion wtc0 wtc1 wtc2 wtc3 wtc4 wtc5 wto0 wto1 wto2 wto3 wto4 wto5 vbp vbn vdda vss
* Gm+: 12 units on tap 0
xup0 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup1 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup2 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup3 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup4 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup5 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup6 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup7 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup8 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup9 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup10 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xup11 gp0 gn0 iop ion vbp vbn vdda vss navpf_gm_unit
xtp gp0 gn0 iop ion wto0 wto1 wto2 wto3 wto4 wto5 vbp vbn vdda vss navpf_gm_trim
* Gm0: 17 units on tap 1
xuz0 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz1 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz2 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz3 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz4 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz5 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz6 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz7 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz8 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz9 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz10 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz11 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz12 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz13 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz14 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz15 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xuz16 gp1 gn1 iop ion vbp vbn vdda vss navpf_gm_unit
xtz gp1 gn1 iop ion wtc0 wtc1 wtc2 wtc3 wtc4 wtc5 vbp vbn vdda vss navpf_gm_trim
* Gm-: 12 units on tap 2
xum0 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum1 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum2 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum3 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum4 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum5 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum6 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum7 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum8 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum9 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum10 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
xum11 gp2 gn2 iop ion vbp vbn vdda vss navpf_gm_unit
* wire load of each summing node (estimate, no layout yet: about 200 um of metal 2 across the
* 43 cells at about 0.15 fF/um, plus the run to the TIA)
cwp iop vss 40f
cwn ion vss 40f
.ends navpf_gm

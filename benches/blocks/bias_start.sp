navpf_bias start-up deck: the constant-gm core from supply and bias_en ramps, with the real line loads

.include ../../spice/navpf_bias.spice

* SUPPLIES
* a 5 us ramp through 1 ohm; the reference rises with it, from a supply of its own
vsup sup 0 pwl(0 0 1u 0 6u {vdd})
rsup sup vdda 1
vrefsup refsup 0 {vdd}
iref1 refsup iref1 pwl(0 0 1u 0 6u 10u)
iref2 refsup iref2 pwl(0 0 1u 0 6u 10u)
vld vld 0 {vdd}
vmid vmid 0 {vdd/2}
vmeter meter 0 0.6

* ENABLES
* xsup starts while the supply ramps (bias_en follows it); xen starts from power-down on an edge at 12 us
vensup ensup 0 pwl(0 0 1u 0 6u {vddd})
rensup ensup bias_en1 100
venen enen 0 pwl(0 0 12u 0 12.001u {vddd})
renen enen bias_en2 100

xsup iref1 bias_en1 pd1 vbp1 vbn1 vcm1 vbp_gm1 vbn_gm1 vdda 0 navpf_bias
xen iref2 bias_en2 pd2 vbp2 vbn2 vcm2 vbp_gm2 vbn_gm2 vdda 0 navpf_bias

* LOADS
* summing amplifier on vbp, vbn; Gm units and trim cells on the gm lines (132 and 130 gates), with the top level's
* wire estimate
xlp1 vmid vbp1 vld vld sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=69
xln1 vmid vbn1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xlpg1 vmid vbp_gm1 vld vld sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=132
xlng1 vmid vbn_gm1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=130
cwpg1 vbp_gm1 0 0.2p
cwng1 vbn_gm1 0 0.2p
cpd1 pd1 0 20f
cvcm1 vcm1 0 50f
xlp2 vmid vbp2 vld vld sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=69
xln2 vmid vbn2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xlpg2 vmid vbp_gm2 vld vld sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=132
xlng2 vmid vbn_gm2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=130
cwpg2 vbp_gm2 0 0.2p
cwng2 vbn_gm2 0 0.2p
cpd2 pd2 0 20f
cvcm2 vcm2 0 50f

* CORE CURRENT SENSE
vm1 meter d1 0
xs1 d1 vbn_gm1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm2 meter d2 0
xs2 d2 vbn_gm2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm3 meter d3 0
xs3 d3 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save i(vm1) i(vm2) i(vm3) v(xsup.start) v(xen.start)
.tran 5n 24u

.control
run
* Start time is the last crossing of 1% of the final current (23 to 24 us), from the ramp's end or the edge.
* core_to_ref is the smaller final core current over a reference device's: a core left at zero reads 0.
let ic1 = i(vm1)
let ic2 = i(vm2)
meas tran ifin1 avg ic1 from=23u to=24u > /dev/null
meas tran ifin2 avg ic2 from=23u to=24u > /dev/null
meas tran ipd2 avg ic2 from=10u to=11.9u > /dev/null
meas tran iref3 avg i(vm3) from=23u to=24u > /dev/null
meas tran vstart1 find v(xsup.start) at=24u > /dev/null
meas tran vstart2 find v(xen.start) at=24u > /dev/null
meas tran vstart_pd find v(xen.start) at=11.9u > /dev/null
let e1 = abs(ic1/ifin1 - 1)
let e2 = abs(ic2/ifin2 - 1)
meas tran tl1 when e1=0.01 cross=last > /dev/null
meas tran tl2 when e2=0.01 cross=last > /dev/null
let i_core_supply_ua = ifin1*1e6
let i_core_en_ua = ifin2*1e6
let core_to_ref = min(ifin1, ifin2)/iref3
let t_start_supply_us = (tl1 - 6u)*1e6
let t_start_en_us = (tl2 - 12u)*1e6
let i_core_pd_na = ipd2*1e9
let start_supply_mv = vstart1*1e3
let start_en_mv = vstart2*1e3
let start_pd_mv = vstart_pd*1e3
echo "i_core_supply_ua = $&i_core_supply_ua"
echo "i_core_en_ua = $&i_core_en_ua"
echo "core_to_ref = $&core_to_ref"
echo "t_start_supply_us = $&t_start_supply_us"
echo "t_start_en_us = $&t_start_en_us"
echo "i_core_pd_na = $&i_core_pd_na"
echo "start_supply_mv = $&start_supply_mv"
echo "start_en_mv = $&start_en_mv"
echo "start_pd_mv = $&start_pd_mv"
.endc
.end

NAVPF navpf_bank taps deck: C of each path side, tap-node C, Ron of every input and read switch

.include ../../spice/navpf_bank.spice

vcm vcm 0 0.5
vlog vlog 0 {vddd}  $ the phase level, read back in the control section

* PHASE LINES, GAP AND EQ
* bench levels through 100 Ohm; the control section raises one phase at a time
vph0 ph0 0 0
rph0 ph0 p0 100
vph1 ph1 0 0
rph1 ph1 p1 100
vph2 ph2 0 0
rph2 ph2 p2 100
vph3 ph3 0 0
rph3 ph3 p3 100
vph4 ph4 0 0
rph4 ph4 p4 100
vph5 ph5 0 0
rph5 ph5 p5 100
vph6 ph6 0 0
rph6 ph6 p6 100
vph7 ph7 0 0
rph7 ph7 p7 100
vgap sgap 0 0
rgap sgap gap 100
veq seq 0 0
req seq eq 100

* BIAS OF THE FLOATING NODES
* 0.5 V through 1 MOhm (bp, bn) and 1 GOhm (taps, path nodes). C is read from the admittance's imaginary part,
* which a resistor in parallel leaves alone
rbp bp vcm 1meg
rbn bn vcm 1meg
rgp0 gp0 vcm 1g
rgn0 gn0 vcm 1g
rgp1 gp1 vcm 1g
rgn1 gn1 vcm 1g
rgp2 gp2 vcm 1g
rgn2 gn2 vcm 1g
rcp0 xdut.cp0 vcm 1g
rcn0 xdut.cn0 vcm 1g
rcp1 xdut.cp1 vcm 1g
rcn1 xdut.cn1 vcm 1g
rcp2 xdut.cp2 vcm 1g
rcn2 xdut.cn2 vcm 1g
rcp3 xdut.cp3 vcm 1g
rcn3 xdut.cn3 vcm 1g
rcp4 xdut.cp4 vcm 1g
rcn4 xdut.cn4 vcm 1g
rcp5 xdut.cp5 vcm 1g
rcn5 xdut.cn5 vcm 1g
rcp6 xdut.cp6 vcm 1g
rcn6 xdut.cn6 vcm 1g
rcp7 xdut.cp7 vcm 1g
rcn7 xdut.cn7 vcm 1g

* AC PROBES
* switched on by alter in the control section
iibp 0 bp dc 0 ac 0
iibn 0 bn dc 0 ac 0
iigp0 0 gp0 dc 0 ac 0
iign0 0 gn0 dc 0 ac 0
iigp1 0 gp1 dc 0 ac 0
iign1 0 gn1 dc 0 ac 0
iigp2 0 gp2 dc 0 ac 0
iign2 0 gn2 dc 0 ac 0
iicp0 0 xdut.cp0 dc 0 ac 0
iicn0 0 xdut.cn0 dc 0 ac 0
iicp1 0 xdut.cp1 dc 0 ac 0
iicn1 0 xdut.cn1 dc 0 ac 0
iicp2 0 xdut.cp2 dc 0 ac 0
iicn2 0 xdut.cn2 dc 0 ac 0
iicp3 0 xdut.cp3 dc 0 ac 0
iicn3 0 xdut.cn3 dc 0 ac 0
iicp4 0 xdut.cp4 dc 0 ac 0
iicn4 0 xdut.cn4 dc 0 ac 0
iicp5 0 xdut.cp5 dc 0 ac 0
iicn5 0 xdut.cn5 dc 0 ac 0
iicp6 0 xdut.cp6 dc 0 ac 0
iicn6 0 xdut.cn6 dc 0 ac 0
iicp7 0 xdut.cp7 dc 0 ac 0
iicn7 0 xdut.cn7 dc 0 ac 0

xdut bp bn p0 p1 p2 p3 p4 p5 p6 p7 gap eq gp0 gp1 gp2 gn0 gn1 gn2 0 navpf_bank

.control
op
let vdx = v(vlog)
set vd = $&vdx
destroy all
let cpath = vector(16)
let ron_in = vector(16)
let ron_rd = vector(48)
let w0 = 2*pi*1e5

* PATH CAPACITANCE
* all phases low: an AC current into one path node at a time gives its C at 100 kHz (MIM units, wire estimate,
* off-switch junctions), and into the P tap nodes the bank's share of Ct
* all phases low; side P of path k is entry 2k, side N entry 2k+1
foreach k 0 1 2 3 4 5 6 7
  alter iicp$k ac = 1
  ac lin 1 100k 100k
  let cv = imag(1/v(xdut.cp$k))/(2*pi*1e5)
  set cs = $&cv
  alter iicp$k ac = 0
  alter iicn$k ac = 1
  ac lin 1 100k 100k
  let cv = imag(1/v(xdut.cn$k))/(2*pi*1e5)
  set cn = $&cv
  alter iicn$k ac = 0
  setplot const
  let cpath[2*$k] = $cs
  let cpath[2*$k + 1] = $cn
  destroy all
end

* TAP-NODE CAPACITANCE
* the bank's own share (8 read-switch drains, the reset switch, wire estimate), P sides, all phases low
alter iigp0 ac = 1
alter iigp1 ac = 1
alter iigp2 ac = 1
ac lin 1 100k 100k
let t0 = imag(1/v(gp0))/(2*pi*1e5)
let t1 = imag(1/v(gp1))/(2*pi*1e5)
let t2 = imag(1/v(gp2))/(2*pi*1e5)
set ct0 = $&t0
set ct1 = $&t1
set ct2 = $&t2
alter iigp0 ac = 0
alter iigp1 ac = 0
alter iigp2 ac = 0
destroy all

* SWITCH RON
* phase j high: 1 A at 1 MHz into bp, bn and the six tap nodes drives exactly one switch each (input of path j,
* reads of paths j-1, j-2, j-3); Ron is the real part of the voltage across it
* phase j high: input switches of path j; tap i reads path j-1-i. Read switch of tap i, side s, path k is entry
* 16i + 2k + s
alter iibp ac = 1
alter iibn ac = 1
alter iigp0 ac = 1
alter iign0 ac = 1
alter iigp1 ac = 1
alter iign1 ac = 1
alter iigp2 ac = 1
alter iign2 ac = 1
foreach j 0 1 2 3 4 5 6 7
  setplot const
  let k0 = ($j + 7) % 8
  let k1 = ($j + 6) % 8
  let k2 = ($j + 5) % 8
  set q0 = $&k0
  set q1 = $&k1
  set q2 = $&k2
  alter vph$j dc = $vd
  ac lin 1 1meg 1meg
  let rp = real(v(bp) - v(xdut.cp$j))
  let rn = real(v(bn) - v(xdut.cn$j))
  let a0 = real(v(gp0) - v(xdut.cp$q0))
  let b0 = real(v(gn0) - v(xdut.cn$q0))
  let a1 = real(v(gp1) - v(xdut.cp$q1))
  let b1 = real(v(gn1) - v(xdut.cn$q1))
  let a2 = real(v(gp2) - v(xdut.cp$q2))
  let b2 = real(v(gn2) - v(xdut.cn$q2))
  set sp = $&rp
  set sn = $&rn
  set sa0 = $&a0
  set sb0 = $&b0
  set sa1 = $&a1
  set sb1 = $&b1
  set sa2 = $&a2
  set sb2 = $&b2
  alter vph$j dc = 0
  setplot const
  let ron_in[2*$j] = $sp
  let ron_in[2*$j + 1] = $sn
  let ron_rd[2*$q0] = $sa0
  let ron_rd[2*$q0 + 1] = $sb0
  let ron_rd[16 + 2*$q1] = $sa1
  let ron_rd[16 + 2*$q1 + 1] = $sb1
  let ron_rd[32 + 2*$q2] = $sa2
  let ron_rd[32 + 2*$q2 + 1] = $sb2
  destroy all
end

* FIGURES
setplot const
let c_path_pf = mean(cpath)*1e12
let c_path_spread_pct = (vecmax(cpath) - vecmin(cpath))/mean(cpath)*100
let ct_bank_gmp_pf = $ct0*1e12
let ct_bank_gm0_pf = $ct1*1e12
let ct_bank_gmm_pf = $ct2*1e12
let ron_in_ohm = mean(ron_in)
let ron_in_spread_pct = (vecmax(ron_in) - vecmin(ron_in))/mean(ron_in)*100
let rr0 = ron_rd[0,15]
let rr1 = ron_rd[16,31]
let rr2 = ron_rd[32,47]
let ron_read_gmp_ohm = mean(rr0)
let ron_read_gm0_ohm = mean(rr1)
let ron_read_gmm_ohm = mean(rr2)
let ron_read_gmp_spread_pct = (vecmax(rr0) - vecmin(rr0))/mean(rr0)*100
let ron_read_gm0_spread_pct = (vecmax(rr1) - vecmin(rr1))/mean(rr1)*100
let ron_read_gmm_spread_pct = (vecmax(rr2) - vecmin(rr2))/mean(rr2)*100
echo "c_path_pf = $&c_path_pf"
echo "c_path_spread_pct = $&c_path_spread_pct"
echo "ct_bank_gmp_pf = $&ct_bank_gmp_pf"
echo "ct_bank_gm0_pf = $&ct_bank_gm0_pf"
echo "ct_bank_gmm_pf = $&ct_bank_gmm_pf"
echo "ron_in_ohm = $&ron_in_ohm"
echo "ron_in_spread_pct = $&ron_in_spread_pct"
echo "ron_read_gmp_ohm = $&ron_read_gmp_ohm"
echo "ron_read_gm0_ohm = $&ron_read_gm0_ohm"
echo "ron_read_gmm_ohm = $&ron_read_gmm_ohm"
echo "ron_read_gmp_spread_pct = $&ron_read_gmp_spread_pct"
echo "ron_read_gm0_spread_pct = $&ron_read_gm0_spread_pct"
echo "ron_read_gmm_spread_pct = $&ron_read_gmm_spread_pct"
* every device's figure, for the spreads that the model takes
foreach k 0 1 2 3 4 5 6 7
  let vp = cpath[2*$k]*1e12
  let vn = cpath[2*$k + 1]*1e12
  echo "c_path{$k}p_pf = $&vp"
  echo "c_path{$k}n_pf = $&vn"
  let vp = ron_in[2*$k]
  let vn = ron_in[2*$k + 1]
  echo "ron_in{$k}p_ohm = $&vp"
  echo "ron_in{$k}n_ohm = $&vn"
  foreach i 0 1 2
    let vp = ron_rd[16*$i + 2*$k]
    let vn = ron_rd[16*$i + 2*$k + 1]
    echo "ron_read{$i}_{$k}p_ohm = $&vp"
    echo "ron_read{$i}_{$k}n_ohm = $&vn"
  end
end
.endc
.end

NAVPF navpf_bank block deck: tap routing per phase (R0), C per path, tap-node capacitance and a, switch Ron
* Three instances of the bank:
*  xdut - routing: the 16 capacitors are preset by .ic to distinct voltages (path k: P at 0.5 + 0.01 (k+1) V,
*         N at 0.5 - 0.01 (k+1) V), the phase lines run a real 8-phase non-overlapping pattern (62.5 ns slots,
*         2.5 ns non-overlap between 50 % points, 1 ns edges, 100 ohm source), gap pulses sit inside each window
*         (0.3 ns from each 50 % point). bp/bn are held at the 0.5 V common mode through 1 MOhm, so the input
*         switches do not erase the presets (this run checks routing, not charging). Each tap side carries
*         0.1 pF, the estimate of navpf_gm's gate load. Near the end of each phase of the second cycle the
*         tap's differential voltage is decoded: path = round(V(gp,gn)/0.02 V - 1).
*  xon  - static: p0 high, all else low; AC current into bp gives the input switch's Ron (real part at 10 MHz)
*         and into gp0/gp1/gp2 the read switches' Ron (they read paths 7, 6, 5 in phase 0).
*  xoff - static: all phase lines, gap and eq low; AC current into bp and the taps gives C at 100 kHz.
*         C per path = C(bp, p0 on) - C(bp, all off); Ct of the bank = C(tap, all off), the bank's own share
*         (8 read-switch drains, reset switch, wire estimate); a = Ct/(C + Ct) with 0.1 pF of Gm gates added.
* Both static instances sit at 0.5 V through 1 MOhm (bp, bn) and 1 GOhm (taps).

.include ../../spice/navpf_bank.spice

vlog vlog 0 {vddd}
vcm vcm 0 0.5

* ---- routing instance ----
vph0 ph0 0 pulse(0 {vddd} 1.25n 1n 1n 59n 500n)
rph0 ph0 p0 100
vph1 ph1 0 pulse(0 {vddd} 63.75n 1n 1n 59n 500n)
rph1 ph1 p1 100
vph2 ph2 0 pulse(0 {vddd} 126.25n 1n 1n 59n 500n)
rph2 ph2 p2 100
vph3 ph3 0 pulse(0 {vddd} 188.75n 1n 1n 59n 500n)
rph3 ph3 p3 100
vph4 ph4 0 pulse(0 {vddd} 251.25n 1n 1n 59n 500n)
rph4 ph4 p4 100
vph5 ph5 0 pulse(0 {vddd} 313.75n 1n 1n 59n 500n)
rph5 ph5 p5 100
vph6 ph6 0 pulse(0 {vddd} 376.25n 1n 1n 59n 500n)
rph6 ph6 p6 100
vph7 ph7 0 pulse(0 {vddd} 438.75n 1n 1n 59n 500n)
rph7 ph7 p7 100
vgap sgap 0 pulse(0 {vddd} 61.55n 1n 1n 0.9n 62.5n)
rgap sgap gap 100
veq seq 0 0
req seq eq 100
rbp bp vcm 1meg
rbn bn vcm 1meg
cgp0 gp0 0 0.1p
cgn0 gn0 0 0.1p
rgp0 gp0 vcm 1g
rgn0 gn0 vcm 1g
cgp1 gp1 0 0.1p
cgn1 gn1 0 0.1p
rgp1 gp1 vcm 1g
rgn1 gn1 vcm 1g
cgp2 gp2 0 0.1p
cgn2 gn2 0 0.1p
rgp2 gp2 vcm 1g
rgn2 gn2 vcm 1g
xdut bp bn p0 p1 p2 p3 p4 p5 p6 p7 gap eq gp0 gp1 gp2 gn0 gn1 gn2 0 navpf_bank
.ic v(xdut.cp0)=0.51 v(xdut.cn0)=0.49
+ v(xdut.cp1)=0.52 v(xdut.cn1)=0.48
+ v(xdut.cp2)=0.53 v(xdut.cn2)=0.47
+ v(xdut.cp3)=0.54 v(xdut.cn3)=0.46
+ v(xdut.cp4)=0.55 v(xdut.cn4)=0.45
+ v(xdut.cp5)=0.56 v(xdut.cn5)=0.44
+ v(xdut.cp6)=0.57 v(xdut.cn6)=0.43
+ v(xdut.cp7)=0.58 v(xdut.cn7)=0.42
.ic v(gp0)=0.5 v(gp1)=0.5 v(gp2)=0.5 v(gn0)=0.5 v(gn1)=0.5 v(gn2)=0.5 v(bp)=0.5 v(bn)=0.5

* ---- static instance on ----
rbp_on bp_on vcm 1meg
rbn_on bn_on vcm 1meg
rgp0_on gp0_on vcm 1g
rgn0_on gn0_on vcm 1g
rgp1_on gp1_on vcm 1g
rgn1_on gn1_on vcm 1g
rgp2_on gp2_on vcm 1g
rgn2_on gn2_on vcm 1g
iib_on 0 bp_on dc 0 ac 1
iit0_on 0 gp0_on dc 0 ac 1
iit1_on 0 gp1_on dc 0 ac 1
iit2_on 0 gp2_on dc 0 ac 1
xon bp_on bn_on vlog 0 0 0 0 0 0 0 0 0 gp0_on gp1_on gp2_on gn0_on gn1_on gn2_on 0 navpf_bank

* ---- static instance off ----
rbp_off bp_off vcm 1meg
rbn_off bn_off vcm 1meg
rgp0_off gp0_off vcm 1g
rgn0_off gn0_off vcm 1g
rgp1_off gp1_off vcm 1g
rgn1_off gn1_off vcm 1g
rgp2_off gp2_off vcm 1g
rgn2_off gn2_off vcm 1g
iib_off 0 bp_off dc 0 ac 1
iit0_off 0 gp0_off dc 0 ac 1
iit1_off 0 gp1_off dc 0 ac 1
iit2_off 0 gp2_off dc 0 ac 1
xoff bp_off bn_off 0 0 0 0 0 0 0 0 0 0 gp0_off gp1_off gp2_off gn0_off gn1_off gn2_off 0 navpf_bank

.control
save gp0 gn0 gp1 gn1 gp2 gn2 bp_on gp0_on gp1_on gp2_on bp_off gp0_off gp1_off gp2_off
tran 0.1n 1u
set tplot = $curplot
* ---- routing: second cycle, 0.75 ns before each phase starts to fall ----
setplot const
let route_error_count = 0
let k = 0
setplot $tplot
let d0 = v(gp0) - v(gn0)
let d1 = v(gp1) - v(gn1)
let d2 = v(gp2) - v(gn2)
* onto the 0.1 ns grid of the tran step (a new plot), so that a time is an index
linearize d0 d1 d2
while k < 8
  let n = 5000 + k*625 + 605
  let i = 0
  while i < 3
    let dv = d0[n]
    if i = 1
      let dv = d1[n]
    end
    if i = 2
      let dv = d2[n]
    end
    let pth = floor(dv/0.02 - 1 + 0.5)
    let want = (k - 1 - i + 8) % 8
    echo "tap{$&i}_phase{$&k}_path = $&pth"
    if pth <> want
      let route_error_count = route_error_count + 1
    end
    let i = i + 1
  end
  let k = k + 1
end
print route_error_count

* ---- static: C at 100 kHz, Ron at 10 MHz ----
ac dec 1 100k 10meg
let w0 = 2*pi*1e5
let cbon = imag(1/v(bp_on)[0])/w0
let cboff = imag(1/v(bp_off)[0])/w0
let ct0 = imag(1/v(gp0_off)[0])/w0
let ct1 = imag(1/v(gp1_off)[0])/w0
let ct2 = imag(1/v(gp2_off)[0])/w0
let rin = real(v(bp_on)[2])
let rr0 = real(v(gp0_on)[2])
let rr1 = real(v(gp1_on)[2])
let rr2 = real(v(gp2_on)[2])
set s1 = "$&cbon"
set s2 = "$&cboff"
set s3 = "$&ct0"
set s4 = "$&ct1"
set s5 = "$&ct2"
set s6 = "$&rin"
set s7 = "$&rr0"
set s8 = "$&rr1"
set s9 = "$&rr2"
setplot const
let c_path_pf = ($s1 - $s2)*1e12
let c_bp_off_pf = $s2*1e12
let ct_bank_gmp_pf = $s3*1e12
let ct_bank_gm0_pf = $s4*1e12
let ct_bank_gmm_pf = $s5*1e12
let ct_bank_pf = max(max(ct_bank_gmp_pf, ct_bank_gm0_pf), ct_bank_gmm_pf)
let a_pct = 100*(ct_bank_pf + 0.1)/(c_path_pf + ct_bank_pf + 0.1)
let ron_in_ohm = $s6
let ron_in_pct = 100*ron_in_ohm/11.5e3
let ron_read_gmp_ohm = $s7
let ron_read_gm0_ohm = $s8
let ron_read_gmm_ohm = $s9
* Ron x Ct of each tap with 0.1 pF of Gm gates (12 units) or 17/12 of it (Gm0)
let tau_read_gmp_ns = ron_read_gmp_ohm*(ct_bank_gmp_pf + 0.1)*1e-3
let tau_read_gm0_ns = ron_read_gm0_ohm*(ct_bank_gm0_pf + 0.1*17/12)*1e-3
let tau_read_gmm_ns = ron_read_gmm_ohm*(ct_bank_gmm_pf + 0.1)*1e-3
print c_path_pf c_bp_off_pf ct_bank_gmp_pf ct_bank_gm0_pf ct_bank_gmm_pf ct_bank_pf a_pct
print ron_in_ohm ron_in_pct ron_read_gmp_ohm ron_read_gm0_ohm ron_read_gmm_ohm
print tau_read_gmp_ns tau_read_gm0_ns tau_read_gmm_ns
.endc
.end

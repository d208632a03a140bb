NAVPF navpf_bank block deck: tap routing per phase (R0)
* The 16 capacitors are preset by .ic to distinct voltages (path k: P at 0.5 + 0.01 (k+1) V, N at 0.5 - 0.01 (k+1) V),
* the phase lines run a real 8-phase non-overlapping pattern (62.5 ns slots, 2.5 ns non-overlap between 50 % points,
* 1 ns edges, 100 ohm source), gap pulses sit inside each window (0.3 ns from each 50 % point). bp/bn are held at the
* 0.5 V common mode through 1 MOhm, so the input switches do not erase the presets (this run checks routing, not
* charging). Each tap side carries 0.1 pF, the estimate of navpf_gm's gate load. Near the end of each phase of the
* second cycle the tap's differential voltage is decoded: path = round(V(gp,gn)/0.02 V - 1).
* C, Ct and Ron come from the taps deck (bank_taps.sp), which carries one static instance and no transient.

.include ../../spice/navpf_bank.spice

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

.control
save gp0 gn0 gp1 gn1 gp2 gn2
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

.endc
.end

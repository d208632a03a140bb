NAVPF navpf_rin block deck: R per side for every bandwidth code, step, monotonicity, assist
* Each side is measured at DC around the 0.5 V input common mode: the pin inp/inn is fed 0.51 V through a
* 100 ohm source (the real source impedance), bp/bn is held at 0.49 V (the bank's nodes follow the input
* common mode), and R = (V(inp) - V(bp)) / I. Trim pins and assist come from 0/vddd sources through 100 ohm.
* Prints r_codeN_ohm (P side) for N = 0..31, the P-N difference, steps, monotonicity and the assist figures.

.include ../../spice/navpf_rin.spice

vdda vdda 0 {vdd}
vlog vlog 0 {vddd}
vsrcp sp 0 0.51
vsrcn sn 0 0.51
rsp sp inp 100
rsn sn inn 100
vbp bp 0 0.49
vbn bn 0 0.49
vb0 g0 0 0
vb1 g1 0 0
vb2 g2 0 0
vb3 g3 0 0
vb4 g4 0 0
vas gas 0 0
rb0 g0 bwt0 100
rb1 g1 bwt1 100
rb2 g2 bwt2 100
rb3 g3 bwt3 100
rb4 g4 bwt4 100
ras gas assist 100
xdut inp inn bp bn bwt0 bwt1 bwt2 bwt3 bwt4 assist vdda 0 navpf_rin

.control
* vectors that live across the operating points are kept in the const plot
op
let vl = v(vlog)
set vls = "$&vl"
setplot const
let rp = vector(32)
let rn = vector(32)
let c = 0
while c < 32
  let b0 = c % 2
  let b1 = floor(c/2) % 2
  let b2 = floor(c/4) % 2
  let b3 = floor(c/8) % 2
  let b4 = floor(c/16) % 2
  let x = b0*$vls
  alter vb0 dc = $&x
  let x = b1*$vls
  alter vb1 dc = $&x
  let x = b2*$vls
  alter vb2 dc = $&x
  let x = b3*$vls
  alter vb3 dc = $&x
  let x = b4*$vls
  alter vb4 dc = $&x
  op
  let rp[c] = (v(inp) - v(bp)) / i(vbp)
  let rn[c] = (v(inn) - v(bn)) / i(vbn)
  let c = c + 1
end
* assist high at the mid code 15
alter vb0 dc = $vls
alter vb1 dc = $vls
alter vb2 dc = $vls
alter vb3 dc = $vls
alter vb4 dc = 0
alter vas dc = $vls
op
let ra = (v(inp) - v(bp)) / i(vbp)
set ras = "$&ra"
setplot const
let r_assist_ohm = $ras

let c = 0
while c < 32
  let rr = rp[c]
  echo "r_code{$&c}_ohm = $&rr"
  let c = c + 1
end
* steps, relative to the lower code's R (the design review's R5 measure: step of R at each code)
let step_max_pct = 0
let step_min_pct = 100
let nonmono_count = 0
let c = 1
while c < 32
  let st = 100 * (rp[c] - rp[c-1]) / rp[c-1]
  if st > step_max_pct
    let step_max_pct = st
  end
  if st < step_min_pct
    let step_min_pct = st
  end
  if st <= 0
    let nonmono_count = nonmono_count + 1
  end
  let c = c + 1
end
* straight line through the end codes; largest deviation from it, in % of R at code 15
let lsb_ohm = (rp[31] - rp[0]) / 31
let lin_err_max_pct = 0
let pn_diff_max_pct = 0
let c = 0
while c < 32
  let e = 100 * abs(rp[c] - rp[0] - c*lsb_ohm) / rp[15]
  if e > lin_err_max_pct
    let lin_err_max_pct = e
  end
  let d = 100 * abs(rp[c] - rn[c]) / rp[c]
  if d > pn_diff_max_pct
    let pn_diff_max_pct = d
  end
  let c = c + 1
end
let rmid_ohm = rp[15]
let r_min_ohm = rp[0]
let r_max_ohm = rp[31]
let r_min_pct_mid = 100 * rp[0] / rp[15]
let r_max_pct_mid = 100 * rp[31] / rp[15]
let assist_bypass_pct = 100 * (1 - r_assist_ohm / rp[15])
* the bank's RC with assist over without, at code 15, with the 100 ohm source and a 100 ohm input switch
let assist_tau_ratio = (r_assist_ohm + 200) / (rp[15] + 200)
print rmid_ohm r_min_ohm r_max_ohm r_min_pct_mid r_max_pct_mid lsb_ohm
print step_max_pct step_min_pct nonmono_count lin_err_max_pct pn_diff_max_pct
print r_assist_ohm assist_bypass_pct assist_tau_ratio
.endc
.end

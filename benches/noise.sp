NAVPF noise bench: input-referred noise density at 2 MHz, an ESTIMATE from .noise
.include ../spice/navpf_gm.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefsup refsup 0 {vdd}
iref refsup iref 10u
xbias iref vddd pd vbp vbn vcm vbp_gm vbn_gm vdda 0 navpf_bias

* part 1: input resistors, mid code 15 (bits 0..3 high), assist off
* their differential noise density at 1 kHz, where it is flat, times 1.053 for the folding of the 8-path sampling
vrp inp 0 dc 0.5 ac 1
vrn inn 0 dc 0.5
xrin inp inn bp bn vddd vddd vddd vddd 0 0 vdda 0 navpf_rin
rbp bp 0 1e12
rbn bn 0 1e12

* part 2: taps held at 0.5 V by noiseless sources, driven as a 2 MHz carrier drives them
* the output noise at 2 MHz of transconductors, summing amplifier (Rf included) and bias, referred to the input by
* A = A_taps x sinc(pi/8)^2: A_taps from the taps driven as a carrier drives them (tap i lags 45 (i+1) degrees),
* sinc(pi/8)^2 = 0.9497 the ideal factor of the bank's sampling and the output staircase
vt0p gp0 0 dc 0.5 ac 0.5 -45
vt0n gn0 0 dc 0.5 ac 0.5 135
vt1p gp1 0 dc 0.5 ac 0.5 -90
vt1n gn1 0 dc 0.5 ac 0.5 90
vt2p gp2 0 dc 0.5 ac 0.5 -135
vt2n gn2 0 dc 0.5 ac 0.5 45
xgm gp0 gp1 gp2 gn0 gn1 gn2 iop ion 0 0 0 0 0 vddd 0 0 0 0 0 vddd vbp_gm vbn_gm vdda 0 navpf_gm
xtia iop ion outp outn vcm vbp vbn vddd pd vdda 0 navpf_tia
cloadp outp 0 2p
cloadn outn 0 2p

* ngspice has no periodic noise analysis and its devices are silent in transient, so this clocked circuit's noise is
* estimated from two .noise runs, vn_nv = sqrt(vn_rin^2 + vn_gmtia^2); no KLU here (it breaks .noise)
.control
op
noise v(bp,bn) vrp lin 1 1k 1k
let x = onoise_spectrum
set s_rin = $&x
ac lin 1 2meg 2meg
let x = abs(v(outp)-v(outn))
set a_taps = $&x
noise v(outp,outn) vt0p lin 1 2meg 2meg
let x = onoise_spectrum
set s_out = $&x
setplot const
let a_pass = $a_taps*0.9497
let vn_rin_nv = $s_rin*sqrt(1.053)*1e9
let vn_gmtia_nv = $s_out/a_pass*1e9
let vn_nv = sqrt(vn_rin_nv^2 + vn_gmtia_nv^2)
echo "noise: an estimate from .noise, not a periodic noise analysis"
print a_pass vn_rin_nv vn_gmtia_nv vn_nv
.endc
.end

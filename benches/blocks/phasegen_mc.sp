NAVPF navpf_phasegen mismatch deck: width and edge times of each phase line over one cycle

.include ../../spice/navpf_phasegen.spice

* SUPPLY AND CLOCK
* gclk rises at 20 ns + n x 62.5 ns (edge n); edges 1 to 8 open p0 to p7
Vdd vddd 0 {vddd}
Vck ck_s 0 PULSE(0 {vddd} 20n 1n 1n 30.25n 62.5n 12)
Rck ck_s gclk 100

* PHASE ENABLE
* moves 0.5 ns after a rising gclk edge, as from the sequencer's flop
Ven en_s 0 PWL(0 0 21.00n 0 22.00n {vddd})
Ren en_s phase_en 100

X1 gclk phase_en p0 p1 p2 p3 p4 p5 p6 p7 gap eq vddd 0 navpf_phasegen

* LOADS
* phase lines as the bank sees them: 2 input switches, 6 read switches and wire
Cp0 p0 0 0.15p
Cp1 p1 0 0.15p
Cp2 p2 0 0.15p
Cp3 p3 0 0.15p
Cp4 p4 0 0.15p
Cp5 p5 0 0.15p
Cp6 p6 0 0.15p
Cp7 p7 0 0.15p
Cgap gap 0 0.05p
Ceq eq 0 0.05p

.save v(gclk) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vddd)

.control
* Line-to-line differences are picoseconds: with trtol 1 alone a sample's rising skews moved by up to 15 ps with the
* step limit, while with reltol 1e-4 they agree within 1 ps with a 0.02 ns step limit
option trtol=1 reltol=1e-4
tran 5n 590n
let complete = time[length(time) - 1] gt 589n
meas tran vsup find v(vddd) at=10n > /dev/null
let v50 = 0.5*vsup
let dr = vector(8)
let df = vector(8)
let pw = vector(8)
meas tran r0 trig v(gclk) val=$&v50 rise=2 targ v(p0) val=$&v50 rise=1 > /dev/null
meas tran f0 trig v(gclk) val=$&v50 rise=2 targ v(p0) val=$&v50 fall=1 > /dev/null
meas tran r1 trig v(gclk) val=$&v50 rise=3 targ v(p1) val=$&v50 rise=1 > /dev/null
meas tran f1 trig v(gclk) val=$&v50 rise=3 targ v(p1) val=$&v50 fall=1 > /dev/null
meas tran r2 trig v(gclk) val=$&v50 rise=4 targ v(p2) val=$&v50 rise=1 > /dev/null
meas tran f2 trig v(gclk) val=$&v50 rise=4 targ v(p2) val=$&v50 fall=1 > /dev/null
meas tran r3 trig v(gclk) val=$&v50 rise=5 targ v(p3) val=$&v50 rise=1 > /dev/null
meas tran f3 trig v(gclk) val=$&v50 rise=5 targ v(p3) val=$&v50 fall=1 > /dev/null
meas tran r4 trig v(gclk) val=$&v50 rise=6 targ v(p4) val=$&v50 rise=1 > /dev/null
meas tran f4 trig v(gclk) val=$&v50 rise=6 targ v(p4) val=$&v50 fall=1 > /dev/null
meas tran r5 trig v(gclk) val=$&v50 rise=7 targ v(p5) val=$&v50 rise=1 > /dev/null
meas tran f5 trig v(gclk) val=$&v50 rise=7 targ v(p5) val=$&v50 fall=1 > /dev/null
meas tran r6 trig v(gclk) val=$&v50 rise=8 targ v(p6) val=$&v50 rise=1 > /dev/null
meas tran f6 trig v(gclk) val=$&v50 rise=8 targ v(p6) val=$&v50 fall=1 > /dev/null
meas tran r7 trig v(gclk) val=$&v50 rise=9 targ v(p7) val=$&v50 rise=1 > /dev/null
meas tran f7 trig v(gclk) val=$&v50 rise=9 targ v(p7) val=$&v50 fall=1 > /dev/null
let dr[0] = r0*1e9
let df[0] = f0*1e9
let dr[1] = r1*1e9
let df[1] = f1*1e9
let dr[2] = r2*1e9
let df[2] = f2*1e9
let dr[3] = r3*1e9
let df[3] = f3*1e9
let dr[4] = r4*1e9
let df[4] = f4*1e9
let dr[5] = r5*1e9
let df[5] = f5*1e9
let dr[6] = r6*1e9
let df[6] = f6*1e9
let dr[7] = r7*1e9
let df[7] = f7*1e9
let pw = df - dr
if complete lt 0.5
  echo "error: the run stopped early"
  quit 1
end

* FIGURES
* delays from gclk's 50% point to the line's 50% points; a line's skew is its rising delay less the mean of the eight
let pw_mean_ns = mean(pw)
let pw_spread_ns = vecmax(pw) - vecmin(pw)
let skew = dr - mean(dr)
let skew_fall = df - mean(df)
let delay_rise_mean_ns = mean(dr)
let skew_rise_spread_ns = vecmax(dr) - vecmin(dr)
let skew_fall_spread_ns = vecmax(df) - vecmin(df)
echo "pw_mean_ns = $&pw_mean_ns"
echo "pw_spread_ns = $&pw_spread_ns"
echo "delay_rise_mean_ns = $&delay_rise_mean_ns"
echo "skew_rise_spread_ns = $&skew_rise_spread_ns"
echo "skew_fall_spread_ns = $&skew_fall_spread_ns"
* every line's figures, for the spreads that the model takes
foreach k 0 1 2 3 4 5 6 7
  let vw = pw[$k]
  let vr = skew[$k]
  let vf = skew_fall[$k]
  echo "pw{$k}_ns = $&vw"
  echo "skew_rise{$k}_ns = $&vr"
  echo "skew_fall{$k}_ns = $&vf"
end
.endc
.end

NAVPF navpf_phasegen block deck: gap margins, phase widths, ring hold margin, phase order, recovery from corrupted states

.include ../../spice/navpf_phasegen.spice

* SUPPLY AND CLOCK
* gclk rises at 20 ns + n x 62.5 ns (edge n), 54 edges, then stays low.
Vdd vddd 0 {vddd}
Vck ck_s 0 PULSE(0 {vddd} 20n 1n 1n 30.25n 62.5n 54)
Rck ck_s gclk 100

* PHASE ENABLE
* Moves 0.5 ns after a rising gclk edge, as from the sequencer's flop: high after edge 1, low after edge 52.
Ven en_s 0 PWL(0 0 83.00n 0 84.00n {vddd} 3270.50n {vddd} 3271.50n 0)
Ren en_s phase_en 100

X1 gclk phase_en p0 p1 p2 p3 p4 p5 p6 p7 gap eq vddd 0 navpf_phasegen

* LOADS
* Phase lines as the bank sees them: 2 input switches, 6 read switches and wire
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

* UPSETS
* Two ones: q0 is pulled high across edge 28, while q1 holds the one, so the ring holds q1 and q2.
* All zeros: q5 (the one) and d0 are pulled low across edge 41. The pull-up has its own supply, so that its
* leakage stays out of the block's current.
Vup vup 0 {vddd}
Vga ga_s 0 PWL(0 {vddd} 1765.00n {vddd} 1766.00n 0 1776.00n 0 1777.00n {vddd})
Rga ga_s ga 100
XUA x1.q0 ga vup vup sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vgb gb_s 0 PWL(0 0 2577.50n 0 2578.50n {vddd} 2588.50n {vddd} 2589.50n 0)
Rgb gb_s gb 100
XUB x1.q5 gb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUD x1.d0 gb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(gap) v(eq) v(vddd) i(Vdd)
.save v(x1.ckr) v(x1.ckrb) v(x1.q0) v(x1.q1) v(x1.q2) v(x1.q3) v(x1.q4) v(x1.q5) v(x1.q6) v(x1.q7) v(x1.d0)

.control
* LOGIC RUN
* Default tolerances and the whole-circuit benches' 5 ns step: the ring must run right under them.
tran 5n 3470n
let complete = time[length(time) - 1] gt 3469n
meas tran vsup find v(vddd) at=10n > /dev/null
let v10 = 0.1*vsup
let v50 = 0.5*vsup
let v90 = 0.9*vsup
let period = 62.5n

* LEAKAGE AND EQ
meas tran ileak avg i(Vdd) from=3420n to=3470n > /dev/null
meas tran eq_lo find v(eq) at=676n > /dev/null
meas tran eq_hi find v(eq) at=3470n > /dev/null

* OVERLAP: lines above 10% together, or with the gap, outside the upsets and their recovery
let nh = (v(p0) gt v10) + (v(p1) gt v10) + (v(p2) gt v10) + (v(p3) gt v10) + (v(p4) gt v10) + (v(p5) gt v10) + (v(p6) gt v10) + (v(p7) gt v10)
let inwin = (time gt 140n) * (time lt 1760n) + (time gt 2200n) * (time lt 2570n) + (time gt 2645n) * (time lt 3265n)
let bad = inwin * ((nh gt 1) + (v(gap) gt v10) * (nh gt 0))
let overlap_count = mean(bad) * length(bad)
* idle: any line above 10% while the ring is held (before the release, after phase_en falls)
let held = (time lt 143n) + (time gt 3276n)
let idle = held * (nh gt 0)
let idle_high_count = mean(idle) * length(idle)

* PHASE ORDER: one line high 20 ns into every cycle, each the successor of the one before; p0 first
let nmid = (v(p0) gt v50) + (v(p1) gt v50) + (v(p2) gt v50) + (v(p3) gt v50) + (v(p4) gt v50) + (v(p5) gt v50) + (v(p6) gt v50) + (v(p7) gt v50)
let lineix = (v(p1) gt v50) + 2*(v(p2) gt v50) + 3*(v(p3) gt v50) + 4*(v(p4) gt v50) + 5*(v(p5) gt v50) + 6*(v(p6) gt v50) + 7*(v(p7) gt v50)
let order_errors = 0
let previous = 7
let n = 2
while n le 27
  let ts = 40n + n*period
  let sh = -1
  let si = -1
  meas tran sh find nmid at=$&ts > /dev/null
  meas tran si find lineix at=$&ts > /dev/null
  let expect = (previous + 1) * (previous lt 6.5)
  let order_errors = order_errors + ((abs(sh - 1) gt 0.1) + (abs(si - expect) gt 0.1) gt 0)
  let previous = si
  let n = n + 1
end

* RECOVERY: cycles from the corrupting edge until the lines are one-hot and in order (11 cycles watched)
let upset = 28
let recover_two = 0
while upset le 41
  let recover = 0
  let previous = -1
  let m = 0
  while m le 10
    let ts = 40n + (upset + m)*period
    let sh = -1
    let si = -1
    meas tran sh find nmid at=$&ts > /dev/null
    meas tran si find lineix at=$&ts > /dev/null
    let expect = (previous + 1) * (previous lt 6.5)
    let good = (abs(sh - 1) lt 0.1) * ((previous lt -0.5) + (abs(si - expect) lt 0.1) gt 0)
    if good lt 0.5
      let recover = m + 1
      let previous = -1
    else
      let previous = si
    end
    let m = m + 1
  end
  if upset lt 30
    let recover_two = recover
  end
  let upset = upset + 13
end
let recover_zero = recover

* COST: accepted time points a microsecond while the ring runs
let running = (time gt 645n) * (time lt 1145n)
let points_per_us = mean(running) * length(running) / 0.5

let i_leak_na = -ileak*1e9
if complete lt 0.5
  echo "error: the logic run stopped early"
  quit 1
end
echo "order_errors = $&order_errors"
echo "overlap_count = $&overlap_count"
echo "idle_high_count = $&idle_high_count"
echo "recover_two_cycles = $&recover_two"
echo "recover_zero_cycles = $&recover_zero"
let recover_max = (recover_two + recover_zero + abs(recover_two - recover_zero))/2
echo "recover_max_cycles = $&recover_max"
echo "i_leak_na = $&i_leak_na"
echo "info: $&points_per_us time points a microsecond with the ring running"
echo "info: eq with phase_en high $&eq_lo V, low $&eq_hi V"

* TIMING RUN
* With the default truncation-error factor (trtol 7) the line's edges drift by up to 0.25 ns, at any step limit,
* so the widths, margins and edges come from a second run to edge 18 with trtol 1.
option trtol=1
tran 5n 1200n
let complete = time[length(time) - 1] gt 1199n
meas tran vsup find v(vddd) at=10n > /dev/null
let v10 = 0.1*vsup
let v50 = 0.5*vsup
let v90 = 0.9*vsup

* WIDTHS, NON-OVERLAP AND GAP: edges 10 to 18 (p0 to p7, then p0)
meas tran w0 trig v(p0) val=$&v50 rise=2 targ v(p0) val=$&v50 fall=2 > /dev/null
meas tran w1 trig v(p1) val=$&v50 rise=2 targ v(p1) val=$&v50 fall=2 > /dev/null
meas tran w2 trig v(p2) val=$&v50 rise=2 targ v(p2) val=$&v50 fall=2 > /dev/null
meas tran w3 trig v(p3) val=$&v50 rise=2 targ v(p3) val=$&v50 fall=2 > /dev/null
meas tran w4 trig v(p4) val=$&v50 rise=2 targ v(p4) val=$&v50 fall=2 > /dev/null
meas tran w5 trig v(p5) val=$&v50 rise=2 targ v(p5) val=$&v50 fall=2 > /dev/null
meas tran w6 trig v(p6) val=$&v50 rise=2 targ v(p6) val=$&v50 fall=2 > /dev/null
meas tran w7 trig v(p7) val=$&v50 rise=2 targ v(p7) val=$&v50 fall=2 > /dev/null
meas tran tf0 when v(p0)=$&v10 fall=2 > /dev/null
meas tran tf1 when v(p1)=$&v10 fall=2 > /dev/null
meas tran tf2 when v(p2)=$&v10 fall=2 > /dev/null
meas tran tf3 when v(p3)=$&v10 fall=2 > /dev/null
meas tran tf4 when v(p4)=$&v10 fall=2 > /dev/null
meas tran tf5 when v(p5)=$&v10 fall=2 > /dev/null
meas tran tf6 when v(p6)=$&v10 fall=2 > /dev/null
meas tran tf7 when v(p7)=$&v10 fall=2 > /dev/null
meas tran tr0 when v(p0)=$&v10 rise=3 > /dev/null
meas tran tr1 when v(p1)=$&v10 rise=2 > /dev/null
meas tran tr2 when v(p2)=$&v10 rise=2 > /dev/null
meas tran tr3 when v(p3)=$&v10 rise=2 > /dev/null
meas tran tr4 when v(p4)=$&v10 rise=2 > /dev/null
meas tran tr5 when v(p5)=$&v10 rise=2 > /dev/null
meas tran tr6 when v(p6)=$&v10 rise=2 > /dev/null
meas tran tr7 when v(p7)=$&v10 rise=2 > /dev/null
meas tran gr0 when v(gap)=$&v10 rise=1 td=$&tf0 > /dev/null
meas tran gf0 when v(gap)=$&v10 fall=1 td=$&gr0 > /dev/null
meas tran gw0 trig v(gap) val=$&v50 rise=1 td=$&tf0 targ v(gap) val=$&v50 fall=1 td=$&tf0 > /dev/null
meas tran gr1 when v(gap)=$&v10 rise=1 td=$&tf1 > /dev/null
meas tran gf1 when v(gap)=$&v10 fall=1 td=$&gr1 > /dev/null
meas tran gw1 trig v(gap) val=$&v50 rise=1 td=$&tf1 targ v(gap) val=$&v50 fall=1 td=$&tf1 > /dev/null
meas tran gr2 when v(gap)=$&v10 rise=1 td=$&tf2 > /dev/null
meas tran gf2 when v(gap)=$&v10 fall=1 td=$&gr2 > /dev/null
meas tran gw2 trig v(gap) val=$&v50 rise=1 td=$&tf2 targ v(gap) val=$&v50 fall=1 td=$&tf2 > /dev/null
meas tran gr3 when v(gap)=$&v10 rise=1 td=$&tf3 > /dev/null
meas tran gf3 when v(gap)=$&v10 fall=1 td=$&gr3 > /dev/null
meas tran gw3 trig v(gap) val=$&v50 rise=1 td=$&tf3 targ v(gap) val=$&v50 fall=1 td=$&tf3 > /dev/null
meas tran gr4 when v(gap)=$&v10 rise=1 td=$&tf4 > /dev/null
meas tran gf4 when v(gap)=$&v10 fall=1 td=$&gr4 > /dev/null
meas tran gw4 trig v(gap) val=$&v50 rise=1 td=$&tf4 targ v(gap) val=$&v50 fall=1 td=$&tf4 > /dev/null
meas tran gr5 when v(gap)=$&v10 rise=1 td=$&tf5 > /dev/null
meas tran gf5 when v(gap)=$&v10 fall=1 td=$&gr5 > /dev/null
meas tran gw5 trig v(gap) val=$&v50 rise=1 td=$&tf5 targ v(gap) val=$&v50 fall=1 td=$&tf5 > /dev/null
meas tran gr6 when v(gap)=$&v10 rise=1 td=$&tf6 > /dev/null
meas tran gf6 when v(gap)=$&v10 fall=1 td=$&gr6 > /dev/null
meas tran gw6 trig v(gap) val=$&v50 rise=1 td=$&tf6 targ v(gap) val=$&v50 fall=1 td=$&tf6 > /dev/null
meas tran gr7 when v(gap)=$&v10 rise=1 td=$&tf7 > /dev/null
meas tran gf7 when v(gap)=$&v10 fall=1 td=$&gr7 > /dev/null
meas tran gw7 trig v(gap) val=$&v50 rise=1 td=$&tf7 targ v(gap) val=$&v50 fall=1 td=$&tf7 > /dev/null
meas tran er0 trig v(p0) val=$&v10 rise=2 targ v(p0) val=$&v90 rise=2 > /dev/null
meas tran ef0 trig v(p0) val=$&v90 fall=2 targ v(p0) val=$&v10 fall=2 > /dev/null
meas tran er1 trig v(p1) val=$&v10 rise=2 targ v(p1) val=$&v90 rise=2 > /dev/null
meas tran ef1 trig v(p1) val=$&v90 fall=2 targ v(p1) val=$&v10 fall=2 > /dev/null
meas tran er2 trig v(p2) val=$&v10 rise=2 targ v(p2) val=$&v90 rise=2 > /dev/null
meas tran ef2 trig v(p2) val=$&v90 fall=2 targ v(p2) val=$&v10 fall=2 > /dev/null
meas tran er3 trig v(p3) val=$&v10 rise=2 targ v(p3) val=$&v90 rise=2 > /dev/null
meas tran ef3 trig v(p3) val=$&v90 fall=2 targ v(p3) val=$&v10 fall=2 > /dev/null
meas tran er4 trig v(p4) val=$&v10 rise=2 targ v(p4) val=$&v90 rise=2 > /dev/null
meas tran ef4 trig v(p4) val=$&v90 fall=2 targ v(p4) val=$&v10 fall=2 > /dev/null
meas tran er5 trig v(p5) val=$&v10 rise=2 targ v(p5) val=$&v90 rise=2 > /dev/null
meas tran ef5 trig v(p5) val=$&v90 fall=2 targ v(p5) val=$&v10 fall=2 > /dev/null
meas tran er6 trig v(p6) val=$&v10 rise=2 targ v(p6) val=$&v90 rise=2 > /dev/null
meas tran ef6 trig v(p6) val=$&v90 fall=2 targ v(p6) val=$&v10 fall=2 > /dev/null
meas tran er7 trig v(p7) val=$&v10 rise=2 targ v(p7) val=$&v90 rise=2 > /dev/null
meas tran ef7 trig v(p7) val=$&v90 fall=2 targ v(p7) val=$&v10 fall=2 > /dev/null
meas tran egr trig v(gap) val=$&v10 td=$&tf0 rise=1 targ v(gap) val=$&v90 td=$&tf0 rise=1 > /dev/null
meas tran egf trig v(gap) val=$&v90 td=$&tf0 fall=1 targ v(gap) val=$&v10 td=$&tf0 fall=1 > /dev/null
let pwmin = w0
let pwmin = (pwmin + w1 - abs(pwmin - w1))/2
let pwmin = (pwmin + w2 - abs(pwmin - w2))/2
let pwmin = (pwmin + w3 - abs(pwmin - w3))/2
let pwmin = (pwmin + w4 - abs(pwmin - w4))/2
let pwmin = (pwmin + w5 - abs(pwmin - w5))/2
let pwmin = (pwmin + w6 - abs(pwmin - w6))/2
let pwmin = (pwmin + w7 - abs(pwmin - w7))/2
let pwmax = w0
let pwmax = (pwmax + w1 + abs(pwmax - w1))/2
let pwmax = (pwmax + w2 + abs(pwmax - w2))/2
let pwmax = (pwmax + w3 + abs(pwmax - w3))/2
let pwmax = (pwmax + w4 + abs(pwmax - w4))/2
let pwmax = (pwmax + w5 + abs(pwmax - w5))/2
let pwmax = (pwmax + w6 + abs(pwmax - w6))/2
let pwmax = (pwmax + w7 + abs(pwmax - w7))/2
let no0 = tr1 - tf0
let no1 = tr2 - tf1
let no2 = tr3 - tf2
let no3 = tr4 - tf3
let no4 = tr5 - tf4
let no5 = tr6 - tf5
let no6 = tr7 - tf6
let no7 = tr0 - tf7
let nonov = no0
let nonov = (nonov + no1 - abs(nonov - no1))/2
let nonov = (nonov + no2 - abs(nonov - no2))/2
let nonov = (nonov + no3 - abs(nonov - no3))/2
let nonov = (nonov + no4 - abs(nonov - no4))/2
let nonov = (nonov + no5 - abs(nonov - no5))/2
let nonov = (nonov + no6 - abs(nonov - no6))/2
let nonov = (nonov + no7 - abs(nonov - no7))/2
* gap against the falling line (before) and the next rising line (after), at the 10% levels
let ma0 = gr0 - tf0
let ma1 = gr1 - tf1
let ma2 = gr2 - tf2
let ma3 = gr3 - tf3
let ma4 = gr4 - tf4
let ma5 = gr5 - tf5
let ma6 = gr6 - tf6
let ma7 = gr7 - tf7
let mb0 = tr1 - gf0
let mb1 = tr2 - gf1
let mb2 = tr3 - gf2
let mb3 = tr4 - gf3
let mb4 = tr5 - gf4
let mb5 = tr6 - gf5
let mb6 = tr7 - gf6
let mb7 = tr0 - gf7
let gma = ma0
let gma = (gma + ma1 - abs(gma - ma1))/2
let gma = (gma + ma2 - abs(gma - ma2))/2
let gma = (gma + ma3 - abs(gma - ma3))/2
let gma = (gma + ma4 - abs(gma - ma4))/2
let gma = (gma + ma5 - abs(gma - ma5))/2
let gma = (gma + ma6 - abs(gma - ma6))/2
let gma = (gma + ma7 - abs(gma - ma7))/2
let gmb = mb0
let gmb = (gmb + mb1 - abs(gmb - mb1))/2
let gmb = (gmb + mb2 - abs(gmb - mb2))/2
let gmb = (gmb + mb3 - abs(gmb - mb3))/2
let gmb = (gmb + mb4 - abs(gmb - mb4))/2
let gmb = (gmb + mb5 - abs(gmb - mb5))/2
let gmb = (gmb + mb6 - abs(gmb - mb6))/2
let gmb = (gmb + mb7 - abs(gmb - mb7))/2
let gwmin = gw0
let gwmin = (gwmin + gw1 - abs(gwmin - gw1))/2
let gwmin = (gwmin + gw2 - abs(gwmin - gw2))/2
let gwmin = (gwmin + gw3 - abs(gwmin - gw3))/2
let gwmin = (gwmin + gw4 - abs(gwmin - gw4))/2
let gwmin = (gwmin + gw5 - abs(gwmin - gw5))/2
let gwmin = (gwmin + gw6 - abs(gwmin - gw6))/2
let gwmin = (gwmin + gw7 - abs(gwmin - gw7))/2
let edge = er0
let edge = (edge + er1 + abs(edge - er1))/2
let edge = (edge + er2 + abs(edge - er2))/2
let edge = (edge + er3 + abs(edge - er3))/2
let edge = (edge + er4 + abs(edge - er4))/2
let edge = (edge + er5 + abs(edge - er5))/2
let edge = (edge + er6 + abs(edge - er6))/2
let edge = (edge + er7 + abs(edge - er7))/2
let edge = (edge + ef0 + abs(edge - ef0))/2
let edge = (edge + ef1 + abs(edge - ef1))/2
let edge = (edge + ef2 + abs(edge - ef2))/2
let edge = (edge + ef3 + abs(edge - ef3))/2
let edge = (edge + ef4 + abs(edge - ef4))/2
let edge = (edge + ef5 + abs(edge - ef5))/2
let edge = (edge + ef6 + abs(edge - ef6))/2
let edge = (edge + ef7 + abs(edge - ef7))/2
let edge = (edge + egr + abs(edge - egr))/2
let edge = (edge + egf + abs(edge - egf))/2

* RING HOLD MARGIN: edges 10 to 17
* At edge 10 + k the one moves from q(k-1) to qk. Every Q and d0 is a D input of the ring, and a master's pass gate
* is shut once ckr is above 90% and ckrb below 10%, so the margin is the first D change after the edge starts
* (ckrb below 90%) less the later of those two times.
meas tran cs10 when v(x1.ckrb)=$&v90 fall=11 > /dev/null
meas tran ca10 when v(x1.ckr)=$&v90 rise=11 > /dev/null
meas tran cb10 when v(x1.ckrb)=$&v10 fall=11 > /dev/null
let ck10 = (ca10 + cb10 + abs(ca10 - cb10))/2
meas tran cs11 when v(x1.ckrb)=$&v90 fall=12 > /dev/null
meas tran ca11 when v(x1.ckr)=$&v90 rise=12 > /dev/null
meas tran cb11 when v(x1.ckrb)=$&v10 fall=12 > /dev/null
let ck11 = (ca11 + cb11 + abs(ca11 - cb11))/2
meas tran cs12 when v(x1.ckrb)=$&v90 fall=13 > /dev/null
meas tran ca12 when v(x1.ckr)=$&v90 rise=13 > /dev/null
meas tran cb12 when v(x1.ckrb)=$&v10 fall=13 > /dev/null
let ck12 = (ca12 + cb12 + abs(ca12 - cb12))/2
meas tran cs13 when v(x1.ckrb)=$&v90 fall=14 > /dev/null
meas tran ca13 when v(x1.ckr)=$&v90 rise=14 > /dev/null
meas tran cb13 when v(x1.ckrb)=$&v10 fall=14 > /dev/null
let ck13 = (ca13 + cb13 + abs(ca13 - cb13))/2
meas tran cs14 when v(x1.ckrb)=$&v90 fall=15 > /dev/null
meas tran ca14 when v(x1.ckr)=$&v90 rise=15 > /dev/null
meas tran cb14 when v(x1.ckrb)=$&v10 fall=15 > /dev/null
let ck14 = (ca14 + cb14 + abs(ca14 - cb14))/2
meas tran cs15 when v(x1.ckrb)=$&v90 fall=16 > /dev/null
meas tran ca15 when v(x1.ckr)=$&v90 rise=16 > /dev/null
meas tran cb15 when v(x1.ckrb)=$&v10 fall=16 > /dev/null
let ck15 = (ca15 + cb15 + abs(ca15 - cb15))/2
meas tran cs16 when v(x1.ckrb)=$&v90 fall=17 > /dev/null
meas tran ca16 when v(x1.ckr)=$&v90 rise=17 > /dev/null
meas tran cb16 when v(x1.ckrb)=$&v10 fall=17 > /dev/null
let ck16 = (ca16 + cb16 + abs(ca16 - cb16))/2
meas tran cs17 when v(x1.ckrb)=$&v90 fall=18 > /dev/null
meas tran ca17 when v(x1.ckr)=$&v90 rise=18 > /dev/null
meas tran cb17 when v(x1.ckrb)=$&v10 fall=18 > /dev/null
let ck17 = (ca17 + cb17 + abs(ca17 - cb17))/2
meas tran qr10 when v(x1.q0)=$&v50 rise=1 td=$&cs10 > /dev/null
meas tran qf10 when v(x1.q7)=$&v50 fall=1 td=$&cs10 > /dev/null
meas tran df10 when v(x1.d0)=$&v50 fall=1 td=$&cs10 > /dev/null
meas tran qr11 when v(x1.q1)=$&v50 rise=1 td=$&cs11 > /dev/null
meas tran qf11 when v(x1.q0)=$&v50 fall=1 td=$&cs11 > /dev/null
meas tran qr12 when v(x1.q2)=$&v50 rise=1 td=$&cs12 > /dev/null
meas tran qf12 when v(x1.q1)=$&v50 fall=1 td=$&cs12 > /dev/null
meas tran qr13 when v(x1.q3)=$&v50 rise=1 td=$&cs13 > /dev/null
meas tran qf13 when v(x1.q2)=$&v50 fall=1 td=$&cs13 > /dev/null
meas tran qr14 when v(x1.q4)=$&v50 rise=1 td=$&cs14 > /dev/null
meas tran qf14 when v(x1.q3)=$&v50 fall=1 td=$&cs14 > /dev/null
meas tran qr15 when v(x1.q5)=$&v50 rise=1 td=$&cs15 > /dev/null
meas tran qf15 when v(x1.q4)=$&v50 fall=1 td=$&cs15 > /dev/null
meas tran qr16 when v(x1.q6)=$&v50 rise=1 td=$&cs16 > /dev/null
meas tran qf16 when v(x1.q5)=$&v50 fall=1 td=$&cs16 > /dev/null
meas tran qr17 when v(x1.q7)=$&v50 rise=1 td=$&cs17 > /dev/null
meas tran qf17 when v(x1.q6)=$&v50 fall=1 td=$&cs17 > /dev/null
meas tran dr17 when v(x1.d0)=$&v50 rise=1 td=$&cs17 > /dev/null
let dmin = df10 - ck10
let dmin = (dmin + qr10 - ck10 - abs(dmin - qr10 + ck10))/2
let dmin = (dmin + qf10 - ck10 - abs(dmin - qf10 + ck10))/2
let dmin = (dmin + qr11 - ck11 - abs(dmin - qr11 + ck11))/2
let dmin = (dmin + qf11 - ck11 - abs(dmin - qf11 + ck11))/2
let dmin = (dmin + qr12 - ck12 - abs(dmin - qr12 + ck12))/2
let dmin = (dmin + qf12 - ck12 - abs(dmin - qf12 + ck12))/2
let dmin = (dmin + qr13 - ck13 - abs(dmin - qr13 + ck13))/2
let dmin = (dmin + qf13 - ck13 - abs(dmin - qf13 + ck13))/2
let dmin = (dmin + qr14 - ck14 - abs(dmin - qr14 + ck14))/2
let dmin = (dmin + qf14 - ck14 - abs(dmin - qf14 + ck14))/2
let dmin = (dmin + qr15 - ck15 - abs(dmin - qr15 + ck15))/2
let dmin = (dmin + qf15 - ck15 - abs(dmin - qf15 + ck15))/2
let dmin = (dmin + qr16 - ck16 - abs(dmin - qr16 + ck16))/2
let dmin = (dmin + qf16 - ck16 - abs(dmin - qf16 + ck16))/2
let dmin = (dmin + qr17 - ck17 - abs(dmin - qr17 + ck17))/2
let dmin = (dmin + qf17 - ck17 - abs(dmin - qf17 + ck17))/2
let dmin = (dmin + dr17 - ck17 - abs(dmin - dr17 + ck17))/2
let hold = dmin

meas tran iact avg i(Vdd) from=645n to=1145n > /dev/null

let pw_min_ns = pwmin*1e9
let pw_max_ns = pwmax*1e9
let nonov_min_ns = nonov*1e9
let gap_w_ns = gwmin*1e9
let gap_margin_before_ns = gma*1e9
let gap_margin_after_ns = gmb*1e9
let t_edge_max_ns = edge*1e9
let hold_margin_ns = hold*1e9
let i_active_ua = -iact*1e6
if complete lt 0.5
  echo "error: the timing run stopped early"
  quit 1
end
echo "pw_min_ns = $&pw_min_ns"
echo "pw_max_ns = $&pw_max_ns"
let pw_spread_ns = pw_max_ns - pw_min_ns
echo "pw_spread_ns = $&pw_spread_ns"
echo "nonov_min_ns = $&nonov_min_ns"
echo "gap_w_ns = $&gap_w_ns"
echo "gap_margin_before_ns = $&gap_margin_before_ns"
echo "gap_margin_after_ns = $&gap_margin_after_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "t_edge_max_ns = $&t_edge_max_ns"
echo "i_active_ua = $&i_active_ua"
.endc
.end

navpf_phasegen block deck: phase widths, non-overlap, gap, edges, active and leakage current at 16 MHz
* gclk: 16 MHz (62.5 ns), 1 ns edges, 100 ohm source, 20 rising edges from 20 ns, then stopped low.
* phase_en: rises at 83 ns (0.5 ns after a rising gclk edge, as from the sequencer's flop) and falls at
* 1208 ns (0.5 ns after the last rising edge); gclk stops low at 1239.75 ns.
* One-hot starts on the first rising edge after the release (145 ns); ring period = 500 ns. Widths,
* non-overlap, gap and edges are taken in the 2nd ring period (645..1145 ns, with the next p0), the
* active current over that ring period, the leakage with phase_en low and gclk stopped low over
* 1299.75..1349.75 ns (state settled).
* Loads (estimates, plain capacitors standing in for the bank): each pk 0.15 pF (2 input switches W~5,
* 6 read switches W~1..2, LVT L=0.15, and ~200 um of wire); gap 0.05 pF (3 tap resets and wire);
* eq 0.05 pF (8 equaliser gates and wire).
* Levels: 10% / 50% / 90% of vddd; non-overlap and gap margins at the 10% levels, widths at 50%.
* Max step 0.1 ns (against a 0.2 ns step the gap margins moved by up to 0.04 ns at tt).
* (meas output goes to /dev/null so that only the echoed figures are printed)

.include ../../spice/navpf_phasegen.spice

Vdd vddd 0 {vddd}
Vck ck_s 0 PWL(
+ 0 0 20.00n 0 21.00n {vddd} 51.25n {vddd}
+ 52.25n 0 82.50n 0 83.50n {vddd} 113.75n {vddd}
+ 114.75n 0 145.00n 0 146.00n {vddd} 176.25n {vddd}
+ 177.25n 0 207.50n 0 208.50n {vddd} 238.75n {vddd}
+ 239.75n 0 270.00n 0 271.00n {vddd} 301.25n {vddd}
+ 302.25n 0 332.50n 0 333.50n {vddd} 363.75n {vddd}
+ 364.75n 0 395.00n 0 396.00n {vddd} 426.25n {vddd}
+ 427.25n 0 457.50n 0 458.50n {vddd} 488.75n {vddd}
+ 489.75n 0 520.00n 0 521.00n {vddd} 551.25n {vddd}
+ 552.25n 0 582.50n 0 583.50n {vddd} 613.75n {vddd}
+ 614.75n 0 645.00n 0 646.00n {vddd} 676.25n {vddd}
+ 677.25n 0 707.50n 0 708.50n {vddd} 738.75n {vddd}
+ 739.75n 0 770.00n 0 771.00n {vddd} 801.25n {vddd}
+ 802.25n 0 832.50n 0 833.50n {vddd} 863.75n {vddd}
+ 864.75n 0 895.00n 0 896.00n {vddd} 926.25n {vddd}
+ 927.25n 0 957.50n 0 958.50n {vddd} 988.75n {vddd}
+ 989.75n 0 1020.00n 0 1021.00n {vddd} 1051.25n {vddd}
+ 1052.25n 0 1082.50n 0 1083.50n {vddd} 1113.75n {vddd}
+ 1114.75n 0 1145.00n 0 1146.00n {vddd} 1176.25n {vddd}
+ 1177.25n 0 1207.50n 0 1208.50n {vddd} 1238.75n {vddd}
+ 1239.75n 0)
Rck ck_s gclk 100
Ven en_s 0 PWL(0 0 83.00n 0 84.00n {vddd} 1208.00n {vddd} 1209.00n 0)
Ren en_s phase_en 100

X1 gclk phase_en p0 p1 p2 p3 p4 p5 p6 p7 gap eq vddd 0 navpf_phasegen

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

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(gap) v(eq) v(vddd) i(Vdd)
.tran 0.1n 1351.75n

.control
run
meas tran vsup find v(vddd) at=10n > /dev/null
let v10 = 0.1*vsup
let v50 = 0.5*vsup
let v90 = 0.9*vsup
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
meas tran iact avg i(Vdd) from=645n to=1145n > /dev/null
meas tran ileak avg i(Vdd) from=1299.75n to=1349.75n > /dev/null
meas tran eq_lo find v(eq) at=676n > /dev/null
meas tran eq_hi find v(eq) at=1349.75n > /dev/null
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
let ma0 = gr0 - tf0
let mb0 = tr1 - gf0
let no1 = tr2 - tf1
let ma1 = gr1 - tf1
let mb1 = tr2 - gf1
let no2 = tr3 - tf2
let ma2 = gr2 - tf2
let mb2 = tr3 - gf2
let no3 = tr4 - tf3
let ma3 = gr3 - tf3
let mb3 = tr4 - gf3
let no4 = tr5 - tf4
let ma4 = gr4 - tf4
let mb4 = tr5 - gf4
let no5 = tr6 - tf5
let ma5 = gr5 - tf5
let mb5 = tr6 - gf5
let no6 = tr7 - tf6
let ma6 = gr6 - tf6
let mb6 = tr7 - gf6
let no7 = tr0 - tf7
let ma7 = gr7 - tf7
let mb7 = tr0 - gf7
let nonov = no0
let nonov = (nonov + no1 - abs(nonov - no1))/2
let nonov = (nonov + no2 - abs(nonov - no2))/2
let nonov = (nonov + no3 - abs(nonov - no3))/2
let nonov = (nonov + no4 - abs(nonov - no4))/2
let nonov = (nonov + no5 - abs(nonov - no5))/2
let nonov = (nonov + no6 - abs(nonov - no6))/2
let nonov = (nonov + no7 - abs(nonov - no7))/2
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
let gmarg = (gma + gmb - abs(gma - gmb))/2
let gwmin = gw0
let gwmin = (gwmin + gw1 - abs(gwmin - gw1))/2
let gwmin = (gwmin + gw2 - abs(gwmin - gw2))/2
let gwmin = (gwmin + gw3 - abs(gwmin - gw3))/2
let gwmin = (gwmin + gw4 - abs(gwmin - gw4))/2
let gwmin = (gwmin + gw5 - abs(gwmin - gw5))/2
let gwmin = (gwmin + gw6 - abs(gwmin - gw6))/2
let gwmin = (gwmin + gw7 - abs(gwmin - gw7))/2
let gwmax = gw0
let gwmax = (gwmax + gw1 + abs(gwmax - gw1))/2
let gwmax = (gwmax + gw2 + abs(gwmax - gw2))/2
let gwmax = (gwmax + gw3 + abs(gwmax - gw3))/2
let gwmax = (gwmax + gw4 + abs(gwmax - gw4))/2
let gwmax = (gwmax + gw5 + abs(gwmax - gw5))/2
let gwmax = (gwmax + gw6 + abs(gwmax - gw6))/2
let gwmax = (gwmax + gw7 + abs(gwmax - gw7))/2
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
* overlap: samples over two ring periods where two or more phase lines, or gap and a phase line, are above 10%
let nh = (v(p0) gt v10) + (v(p1) gt v10) + (v(p2) gt v10) + (v(p3) gt v10) + (v(p4) gt v10) + (v(p5) gt v10) + (v(p6) gt v10) + (v(p7) gt v10)
let inwin = (time gt 140n) * (time lt 1150n)
let bad = inwin * ((nh gt 1) + (v(gap) gt v10) * (nh gt 0))
let overlap_count = mean(bad) * length(bad)
* idle: samples with any phase line above 10% while the ring is held (before the release, after phase_en falls)
let held = (time lt 143n) + (time gt 1213n)
let idle = held * (nh gt 0)
let idle_high_count = mean(idle) * length(idle)
* one-hot: one line high at mid-cycle (edge + 31 ns), 16 cycles = 2 ring periods
let onehot_err = 0
meas tran nh0 find nh at=176.0n > /dev/null
let onehot_err = onehot_err + (abs(nh0 - 1) gt 0.5)
meas tran nh1 find nh at=238.5n > /dev/null
let onehot_err = onehot_err + (abs(nh1 - 1) gt 0.5)
meas tran nh2 find nh at=301.0n > /dev/null
let onehot_err = onehot_err + (abs(nh2 - 1) gt 0.5)
meas tran nh3 find nh at=363.5n > /dev/null
let onehot_err = onehot_err + (abs(nh3 - 1) gt 0.5)
meas tran nh4 find nh at=426.0n > /dev/null
let onehot_err = onehot_err + (abs(nh4 - 1) gt 0.5)
meas tran nh5 find nh at=488.5n > /dev/null
let onehot_err = onehot_err + (abs(nh5 - 1) gt 0.5)
meas tran nh6 find nh at=551.0n > /dev/null
let onehot_err = onehot_err + (abs(nh6 - 1) gt 0.5)
meas tran nh7 find nh at=613.5n > /dev/null
let onehot_err = onehot_err + (abs(nh7 - 1) gt 0.5)
meas tran nh8 find nh at=676.0n > /dev/null
let onehot_err = onehot_err + (abs(nh8 - 1) gt 0.5)
meas tran nh9 find nh at=738.5n > /dev/null
let onehot_err = onehot_err + (abs(nh9 - 1) gt 0.5)
meas tran nh10 find nh at=801.0n > /dev/null
let onehot_err = onehot_err + (abs(nh10 - 1) gt 0.5)
meas tran nh11 find nh at=863.5n > /dev/null
let onehot_err = onehot_err + (abs(nh11 - 1) gt 0.5)
meas tran nh12 find nh at=926.0n > /dev/null
let onehot_err = onehot_err + (abs(nh12 - 1) gt 0.5)
meas tran nh13 find nh at=988.5n > /dev/null
let onehot_err = onehot_err + (abs(nh13 - 1) gt 0.5)
meas tran nh14 find nh at=1051.0n > /dev/null
let onehot_err = onehot_err + (abs(nh14 - 1) gt 0.5)
meas tran nh15 find nh at=1113.5n > /dev/null
let onehot_err = onehot_err + (abs(nh15 - 1) gt 0.5)
let pw_min_ns = pwmin*1e9
let pw_max_ns = pwmax*1e9
let nonov_min_ns = nonov*1e9
let gap_w_ns = gwmin*1e9
let gap_margin_min_ns = gmarg*1e9
let t_edge_max_ns = edge*1e9
let i_active_ua = -iact*1e6
let i_leak_na = -ileak*1e9
let gma_ns = gma*1e9
let gmb_ns = gmb*1e9
let gwmax_ns = gwmax*1e9
echo "pw_min_ns = $&pw_min_ns"
echo "pw_max_ns = $&pw_max_ns"
echo "nonov_min_ns = $&nonov_min_ns"
echo "gap_w_ns = $&gap_w_ns"
echo "gap_margin_min_ns = $&gap_margin_min_ns"
echo "overlap_count = $&overlap_count"
echo "onehot_err = $&onehot_err"
echo "idle_high_count = $&idle_high_count"
echo "t_edge_max_ns = $&t_edge_max_ns"
echo "i_active_ua = $&i_active_ua"
echo "i_leak_na = $&i_leak_na"
echo "info: gap margin before $&gma_ns ns, after $&gmb_ns ns; gap width up to $&gwmax_ns ns"
echo "info: eq with phase_en high $&eq_lo V, low $&eq_hi V"
.endc
.end

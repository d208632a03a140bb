.include ../../spice/navpf.spice

* SOLVER
* KLU and Gear integration (fewer iterations at the logic's edges). Device bypass takes 40% of the CPU off with the
* same time points and moves the settled gain by 0.002 dB (doc/notes/sim-cost-levers.md). The truncation-error
* factor stays at its default: trtol = 20 let the phase generator's ring lose its one-hot state.
.option klu method=gear bypass=1

* PARAMETERS (a bench sets its own after this include; the last .param wins)
* en rises at t_en, falls at t_off and rises again at t_on; trim codes at mid
.param t_en=0.2u t_off=10 t_on=20 bwt=15 wtc=32 wto=32
* tones: differential peak amplitude aN (V) at fN (Hz), off at amplitude 0, starting at dN (s) from phase 0
.param f1=2e6 a1=0.1 f2=1e6 a2=0 f3=1e6 a3=0 f4=1e6 a4=0 f5=1e6 a5=0
.param d1=0 d2=0 d3=0 d4=0 d5=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* 16 MHz clock and en with 1 ns edges through 50 ohm; clk16 crosses half its swing at 20.5 ns + n x 62.5 ns
.param clk_edge=1n clk_delay=20n clk_width=30.25n
vclk clk_s 0 pulse(0 {vddd} {clk_delay} {clk_edge} {clk_edge} {clk_width} 62.5n)
rclk clk_s clk16 50
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd} {t_off} {vddd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vddd})
ren en_s en 50
* 10 uA reference from its own supply, so that the macro's supply currents exclude it
vrefsup refsup 0 {vdd}
iref refsup iref 10u

* Differential input: half of each tone on each side, opposite in sign, about 0.5 V, through 100 ohm.
* One source a tone, in series (a source has one transient function). The 0.5 V common mode is the first source's
* sine offset: a transient takes a SIN source's offset, not its dc value (doc/notes/bench-input-common-mode.md).
vinp1 sp1 0 dc 0.5 sin(0.5 {a1/2} {f1} {d1})
vinp2 sp2 sp1 sin(0 {a2/2} {f2} {d2})
vinp3 sp3 sp2 sin(0 {a3/2} {f3} {d3})
vinp4 sp4 sp3 sin(0 {a4/2} {f4} {d4})
vinp5 sp sp4 sin(0 {a5/2} {f5} {d5})
vinn1 sn1 0 dc 0.5 sin(0.5 {-a1/2} {f1} {d1})
vinn2 sn2 sn1 sin(0 {-a2/2} {f2} {d2})
vinn3 sn3 sn2 sin(0 {-a3/2} {f3} {d3})
vinn4 sn4 sn3 sin(0 {-a4/2} {f4} {d4})
vinn5 sn sn4 sin(0 {-a5/2} {f5} {d5})
rinp sp inp 100
rinn sn inn 100

* Trim pins, static: bit k of a code is floor(code/2^k) - 2 floor(code/2^(k+1)).
vbwt0 bwt0 0 {vdd*(floor(bwt/1)-2*floor(bwt/2))}
vbwt1 bwt1 0 {vdd*(floor(bwt/2)-2*floor(bwt/4))}
vbwt2 bwt2 0 {vdd*(floor(bwt/4)-2*floor(bwt/8))}
vbwt3 bwt3 0 {vdd*(floor(bwt/8)-2*floor(bwt/16))}
vbwt4 bwt4 0 {vdd*(floor(bwt/16)-2*floor(bwt/32))}
vwtc0 wtc0 0 {vdd*(floor(wtc/1)-2*floor(wtc/2))}
vwtc1 wtc1 0 {vdd*(floor(wtc/2)-2*floor(wtc/4))}
vwtc2 wtc2 0 {vdd*(floor(wtc/4)-2*floor(wtc/8))}
vwtc3 wtc3 0 {vdd*(floor(wtc/8)-2*floor(wtc/16))}
vwtc4 wtc4 0 {vdd*(floor(wtc/16)-2*floor(wtc/32))}
vwtc5 wtc5 0 {vdd*(floor(wtc/32)-2*floor(wtc/64))}
vwto0 wto0 0 {vdd*(floor(wto/1)-2*floor(wto/2))}
vwto1 wto1 0 {vdd*(floor(wto/2)-2*floor(wto/4))}
vwto2 wto2 0 {vdd*(floor(wto/4)-2*floor(wto/8))}
vwto3 wto3 0 {vdd*(floor(wto/8)-2*floor(wto/16))}
vwto4 wto4 0 {vdd*(floor(wto/16)-2*floor(wto/32))}
vwto5 wto5 0 {vdd*(floor(wto/32)-2*floor(wto/64))}

xdut vdda vddd 0 inp inn outp outn clk16 en iref wtc0 wtc1 wtc2 wtc3 wtc4 wtc5
+ wto0 wto1 wto2 wto3 wto4 wto5 bwt0 bwt1 bwt2 bwt3 bwt4 ready navpf
* The next stage: 2 pF on each output (NAVPF specification, gain row); ready drives one gate.
cloadp outp 0 2p
cloadn outn 0 2p
crdy ready 0 5f
